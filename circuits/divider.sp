* Feedback divider, 8 to 31
.subckt divider clk_vco div_ctrl0 div_ctrl1 div_ctrl2 div_ctrl3 div_ctrl4 clk_div vdd vss

* control input inverters
Nin0_p ctrlb0 div_ctrl0 vdd vdd pmos_rvt nfin=1 l=20n $ static control, one fin
Nin0_n ctrlb0 div_ctrl0 vss vss nmos_rvt nfin=1 l=20n $ static control, one fin
Nin1_p ctrlb1 div_ctrl1 vdd vdd pmos_rvt nfin=1 l=20n $ static control, one fin
Nin1_n ctrlb1 div_ctrl1 vss vss nmos_rvt nfin=1 l=20n $ static control, one fin
Nin2_p ctrlb2 div_ctrl2 vdd vdd pmos_rvt nfin=1 l=20n $ static control, one fin
Nin2_n ctrlb2 div_ctrl2 vss vss nmos_rvt nfin=1 l=20n $ static control, one fin
Nin3_p ctrlb3 div_ctrl3 vdd vdd pmos_rvt nfin=1 l=20n $ static control, one fin
Nin3_n ctrlb3 div_ctrl3 vss vss nmos_rvt nfin=1 l=20n $ static control, one fin
Nin4_p ctrlb4 div_ctrl4 vdd vdd pmos_rvt nfin=1 l=20n $ static control, one fin
Nin4_n ctrlb4 div_ctrl4 vss vss nmos_rvt nfin=1 l=20n $ static control, one fin

* ratio register clock
Nrck1_p rclkb mod1 vdd vdd pmos_rvt nfin=1 l=20n $ light load on mod1
Nrck1_n rclkb mod1 vss vss nmos_rvt nfin=1 l=20n $ light load on mod1
Nrck2_p rclk rclkb vdd vdd pmos_rvt nfin=4 l=20n $ drives five register clocks
Nrck2_n rclk rclkb vss vss nmos_rvt nfin=4 l=20n $ drives five register clocks

* Load the ratio on the rise of mod1, one VCO cycle before clk_div rises, so that
* every cell reads a stable ratio while div_ctrl changes after clk_div.
* Give each output stage two fins: with one it fought its keeper near mid-rail, and
* bits 0 and 1 reached cells 0 and 1 after the clock edge of their swallow.
* ratio register, bit 0
Nr0_xp xr0_c ctrlb0 vdd vdd pmos_rvt nfin=1 l=20n $ slow path
Nr0_xc xr0 rclk xr0_c vdd pmos_rvt nfin=1 l=20n $ clocked, next to xr0 against charge sharing
Nr0_xn xr0 ctrlb0 vss vss nmos_rvt nfin=1 l=20n $ slow path
Nr0_yp yr0 rclk vdd vdd pmos_rvt nfin=1 l=20n $ precharge
Nr0_yx yr0 xr0 yr0_n vss nmos_rvt nfin=1 l=20n $ evaluate, stacked
Nr0_yc yr0_n rclk vss vss nmos_rvt nfin=1 l=20n $ evaluate, stacked
Nr0_zp zr0 yr0 vdd vdd pmos_rvt nfin=2 l=20n $ output stage, outdrives the keeper
Nr0_zc zr0 rclk zr0_n vss nmos_rvt nfin=2 l=20n $ clocked, next to zr0, outdrives the keeper
Nr0_zy zr0_n yr0 vss vss nmos_rvt nfin=2 l=20n $ output stage, stacked, outdrives the keeper
Nr0_bp prb0 zr0 vdd vdd pmos_rvt nfin=1 l=20n $ inverse ratio bit
Nr0_bn prb0 zr0 vss vss nmos_rvt nfin=1 l=20n $ inverse ratio bit
Nr0_kp zr0 prb0 vdd vdd pmos_rvt nfin=1 l=40n $ weak keeper, register clock is low most of the time
Nr0_kn zr0 prb0 vss vss nmos_rvt nfin=1 l=40n $ weak keeper, register clock is low most of the time
Nr0_pp p0 prb0 vdd vdd pmos_rvt nfin=1 l=20n $ ratio bit to the cell
Nr0_pn p0 prb0 vss vss nmos_rvt nfin=1 l=20n $ ratio bit to the cell
* ratio register, bit 1
Nr1_xp xr1_c ctrlb1 vdd vdd pmos_rvt nfin=1 l=20n $ slow path
Nr1_xc xr1 rclk xr1_c vdd pmos_rvt nfin=1 l=20n $ clocked, next to xr1 against charge sharing
Nr1_xn xr1 ctrlb1 vss vss nmos_rvt nfin=1 l=20n $ slow path
Nr1_yp yr1 rclk vdd vdd pmos_rvt nfin=1 l=20n $ precharge
Nr1_yx yr1 xr1 yr1_n vss nmos_rvt nfin=1 l=20n $ evaluate, stacked
Nr1_yc yr1_n rclk vss vss nmos_rvt nfin=1 l=20n $ evaluate, stacked
Nr1_zp zr1 yr1 vdd vdd pmos_rvt nfin=2 l=20n $ output stage, outdrives the keeper
Nr1_zc zr1 rclk zr1_n vss nmos_rvt nfin=2 l=20n $ clocked, next to zr1, outdrives the keeper
Nr1_zy zr1_n yr1 vss vss nmos_rvt nfin=2 l=20n $ output stage, stacked, outdrives the keeper
Nr1_bp prb1 zr1 vdd vdd pmos_rvt nfin=1 l=20n $ inverse ratio bit
Nr1_bn prb1 zr1 vss vss nmos_rvt nfin=1 l=20n $ inverse ratio bit
Nr1_kp zr1 prb1 vdd vdd pmos_rvt nfin=1 l=40n $ weak keeper, register clock is low most of the time
Nr1_kn zr1 prb1 vss vss nmos_rvt nfin=1 l=40n $ weak keeper, register clock is low most of the time
Nr1_pp p1 prb1 vdd vdd pmos_rvt nfin=1 l=20n $ ratio bit to the cell
Nr1_pn p1 prb1 vss vss nmos_rvt nfin=1 l=20n $ ratio bit to the cell
* ratio register, bit 2
Nr2_xp xr2_c ctrlb2 vdd vdd pmos_rvt nfin=1 l=20n $ slow path
Nr2_xc xr2 rclk xr2_c vdd pmos_rvt nfin=1 l=20n $ clocked, next to xr2 against charge sharing
Nr2_xn xr2 ctrlb2 vss vss nmos_rvt nfin=1 l=20n $ slow path
Nr2_yp yr2 rclk vdd vdd pmos_rvt nfin=1 l=20n $ precharge
Nr2_yx yr2 xr2 yr2_n vss nmos_rvt nfin=1 l=20n $ evaluate, stacked
Nr2_yc yr2_n rclk vss vss nmos_rvt nfin=1 l=20n $ evaluate, stacked
Nr2_zp zr2 yr2 vdd vdd pmos_rvt nfin=2 l=20n $ output stage, outdrives the keeper
Nr2_zc zr2 rclk zr2_n vss nmos_rvt nfin=2 l=20n $ clocked, next to zr2, outdrives the keeper
Nr2_zy zr2_n yr2 vss vss nmos_rvt nfin=2 l=20n $ output stage, stacked, outdrives the keeper
Nr2_bp prb2 zr2 vdd vdd pmos_rvt nfin=1 l=20n $ inverse ratio bit
Nr2_bn prb2 zr2 vss vss nmos_rvt nfin=1 l=20n $ inverse ratio bit
Nr2_kp zr2 prb2 vdd vdd pmos_rvt nfin=1 l=40n $ weak keeper, register clock is low most of the time
Nr2_kn zr2 prb2 vss vss nmos_rvt nfin=1 l=40n $ weak keeper, register clock is low most of the time
Nr2_pp p2 prb2 vdd vdd pmos_rvt nfin=1 l=20n $ ratio bit to the cell
Nr2_pn p2 prb2 vss vss nmos_rvt nfin=1 l=20n $ ratio bit to the cell
* ratio register, bit 3
Nr3_xp xr3_c ctrlb3 vdd vdd pmos_rvt nfin=1 l=20n $ slow path
Nr3_xc xr3 rclk xr3_c vdd pmos_rvt nfin=1 l=20n $ clocked, next to xr3 against charge sharing
Nr3_xn xr3 ctrlb3 vss vss nmos_rvt nfin=1 l=20n $ slow path
Nr3_yp yr3 rclk vdd vdd pmos_rvt nfin=1 l=20n $ precharge
Nr3_yx yr3 xr3 yr3_n vss nmos_rvt nfin=1 l=20n $ evaluate, stacked
Nr3_yc yr3_n rclk vss vss nmos_rvt nfin=1 l=20n $ evaluate, stacked
Nr3_zp zr3 yr3 vdd vdd pmos_rvt nfin=2 l=20n $ output stage, outdrives the keeper
Nr3_zc zr3 rclk zr3_n vss nmos_rvt nfin=2 l=20n $ clocked, next to zr3, outdrives the keeper
Nr3_zy zr3_n yr3 vss vss nmos_rvt nfin=2 l=20n $ output stage, stacked, outdrives the keeper
Nr3_bp prb3 zr3 vdd vdd pmos_rvt nfin=1 l=20n $ inverse ratio bit
Nr3_bn prb3 zr3 vss vss nmos_rvt nfin=1 l=20n $ inverse ratio bit
Nr3_kp zr3 prb3 vdd vdd pmos_rvt nfin=1 l=40n $ weak keeper, register clock is low most of the time
Nr3_kn zr3 prb3 vss vss nmos_rvt nfin=1 l=40n $ weak keeper, register clock is low most of the time
Nr3_pp p3 prb3 vdd vdd pmos_rvt nfin=1 l=20n $ ratio bit to the cell
Nr3_pn p3 prb3 vss vss nmos_rvt nfin=1 l=20n $ ratio bit to the cell
* ratio register, bit 4
Nr4_xp xr4_c ctrlb4 vdd vdd pmos_rvt nfin=1 l=20n $ slow path
Nr4_xc xr4 rclk xr4_c vdd pmos_rvt nfin=1 l=20n $ clocked, next to xr4 against charge sharing
Nr4_xn xr4 ctrlb4 vss vss nmos_rvt nfin=1 l=20n $ slow path
Nr4_yp yr4 rclk vdd vdd pmos_rvt nfin=1 l=20n $ precharge
Nr4_yx yr4 xr4 yr4_n vss nmos_rvt nfin=1 l=20n $ evaluate, stacked
Nr4_yc yr4_n rclk vss vss nmos_rvt nfin=1 l=20n $ evaluate, stacked
Nr4_zp zr4 yr4 vdd vdd pmos_rvt nfin=2 l=20n $ output stage, outdrives the keeper
Nr4_zc zr4 rclk zr4_n vss nmos_rvt nfin=2 l=20n $ clocked, next to zr4, outdrives the keeper
Nr4_zy zr4_n yr4 vss vss nmos_rvt nfin=2 l=20n $ output stage, stacked, outdrives the keeper
Nr4_bp prb4 zr4 vdd vdd pmos_rvt nfin=1 l=20n $ inverse ratio bit
Nr4_bn prb4 zr4 vss vss nmos_rvt nfin=1 l=20n $ inverse ratio bit
Nr4_kp zr4 prb4 vdd vdd pmos_rvt nfin=1 l=40n $ weak keeper, register clock is low most of the time
Nr4_kn zr4 prb4 vss vss nmos_rvt nfin=1 l=40n $ weak keeper, register clock is low most of the time
Nr4_pp p4 prb4 vdd vdd pmos_rvt nfin=1 l=20n $ ratio bit to the cell
Nr4_pn p4 prb4 vss vss nmos_rvt nfin=1 l=20n $ ratio bit to the cell

* 2/3 cell chain
Xcell0 clk_vco p0 mod1 mod0 out0 vdd vss div23_cell
Xcell1 out0 p1 mod2 mod1 out1 vdd vss div23_cell
Xcell2 out1 p2 mod2_in mod2 out2 vdd vss div23_cell
Xcell3 clk3 p3 vdd mod3 out3 vdd vss div23_cell

* Range extension: for ratios 8 to 15 (p4 low) hold mod2_in high and stop the clock of
* cell 3 once its mod_out is high, which parks it in its start-of-count state. A new
* count then starts from that state when p4 rises, so the first long period is right.
Nm3b_p mod3b mod3 vdd vdd pmos_rvt nfin=1 l=20n $ slow path
Nm3b_n mod3b mod3 vss vss nmos_rvt nfin=1 l=20n $ slow path
Nmi_pa mod2_in mod3b vdd vdd pmos_rvt nfin=1 l=20n $ nand2, mod2_in = mod3 or not p4
Nmi_pb mod2_in p4 vdd vdd pmos_rvt nfin=1 l=20n $ nand2, mod2_in = mod3 or not p4
Nmi_na mod2_in mod3b mi_s vss nmos_rvt nfin=2 l=20n $ stacked pair
Nmi_nb mi_s p4 vss vss nmos_rvt nfin=2 l=20n $ stacked pair
Nen_pa en prb4 vdd vdd pmos_rvt nfin=1 l=20n $ nand2, en = p4 or not mod3
Nen_pb en mod3 vdd vdd pmos_rvt nfin=1 l=20n $ nand2, en = p4 or not mod3
Nen_na en prb4 en_s vss nmos_rvt nfin=2 l=20n $ stacked pair
Nen_nb en_s mod3 vss vss nmos_rvt nfin=2 l=20n $ stacked pair
Nck_pa clk3b out2 vdd vdd pmos_rvt nfin=2 l=20n $ clock gate nand2
Nck_pb clk3b en vdd vdd pmos_rvt nfin=2 l=20n $ clock gate nand2
Nck_na clk3b out2 ck_s vss nmos_rvt nfin=3 l=20n $ stacked pair
Nck_nb ck_s en vss vss nmos_rvt nfin=3 l=20n $ stacked pair
Nck3_p clk3 clk3b vdd vdd pmos_rvt nfin=3 l=20n $ drives the clock of cell 3
Nck3_n clk3 clk3b vss vss nmos_rvt nfin=3 l=20n $ drives the clock of cell 3

* output retiming flop on clk_vco
Nf_xp xf_c mod1 vdd vdd pmos_rvt nfin=2 l=20n $ stage 1
Nf_xc xf clk_vco xf_c vdd pmos_rvt nfin=2 l=20n $ clocked, next to xf against charge sharing
Nf_xn xf mod1 vss vss nmos_rvt nfin=2 l=20n $ stage 1
Nf_yp yf clk_vco vdd vdd pmos_rvt nfin=2 l=20n $ precharge
Nf_yx yf xf yf_n vss nmos_rvt nfin=2 l=20n $ evaluate, stacked
Nf_yc yf_n clk_vco vss vss nmos_rvt nfin=2 l=20n $ evaluate, stacked
Nf_zp zf yf vdd vdd pmos_rvt nfin=2 l=20n $ output stage
Nf_zc zf clk_vco zf_n vss nmos_rvt nfin=2 l=20n $ clocked, next to zf
Nf_zy zf_n yf vss vss nmos_rvt nfin=2 l=20n $ output stage, stacked
Nf_kp zf clk_div vdd vdd pmos_rvt nfin=1 l=40n $ weak keeper, holds zf while the clock is low
Nf_kn zf clk_div vss vss nmos_rvt nfin=1 l=40n $ weak keeper, holds zf while the clock is low
Nout_p clk_div zf vdd vdd pmos_rvt nfin=4 l=20n $ drives the detector input
Nout_n clk_div zf vss vss nmos_rvt nfin=4 l=20n $ drives the detector input

* wire loads
Cw_ctrlb0 ctrlb0 vss {cwire*cscale}
Cw_ctrlb1 ctrlb1 vss {cwire*cscale}
Cw_ctrlb2 ctrlb2 vss {cwire*cscale}
Cw_ctrlb3 ctrlb3 vss {cwire*cscale}
Cw_ctrlb4 ctrlb4 vss {cwire*cscale}
Cw_rclkb rclkb vss {cwire*cscale}
Cw_rclk rclk vss {cwire*cscale}
Cw_xr0_c xr0_c vss {cwire*cscale}
Cw_xr0 xr0 vss {cwire*cscale}
Cw_yr0 yr0 vss {cwire*cscale}
Cw_yr0_n yr0_n vss {cwire*cscale}
Cw_zr0 zr0 vss {cwire*cscale}
Cw_zr0_n zr0_n vss {cwire*cscale}
Cw_prb0 prb0 vss {cwire*cscale}
Cw_p0 p0 vss {cwire*cscale}
Cw_xr1_c xr1_c vss {cwire*cscale}
Cw_xr1 xr1 vss {cwire*cscale}
Cw_yr1 yr1 vss {cwire*cscale}
Cw_yr1_n yr1_n vss {cwire*cscale}
Cw_zr1 zr1 vss {cwire*cscale}
Cw_zr1_n zr1_n vss {cwire*cscale}
Cw_prb1 prb1 vss {cwire*cscale}
Cw_p1 p1 vss {cwire*cscale}
Cw_xr2_c xr2_c vss {cwire*cscale}
Cw_xr2 xr2 vss {cwire*cscale}
Cw_yr2 yr2 vss {cwire*cscale}
Cw_yr2_n yr2_n vss {cwire*cscale}
Cw_zr2 zr2 vss {cwire*cscale}
Cw_zr2_n zr2_n vss {cwire*cscale}
Cw_prb2 prb2 vss {cwire*cscale}
Cw_p2 p2 vss {cwire*cscale}
Cw_xr3_c xr3_c vss {cwire*cscale}
Cw_xr3 xr3 vss {cwire*cscale}
Cw_yr3 yr3 vss {cwire*cscale}
Cw_yr3_n yr3_n vss {cwire*cscale}
Cw_zr3 zr3 vss {cwire*cscale}
Cw_zr3_n zr3_n vss {cwire*cscale}
Cw_prb3 prb3 vss {cwire*cscale}
Cw_p3 p3 vss {cwire*cscale}
Cw_xr4_c xr4_c vss {cwire*cscale}
Cw_xr4 xr4 vss {cwire*cscale}
Cw_yr4 yr4 vss {cwire*cscale}
Cw_yr4_n yr4_n vss {cwire*cscale}
Cw_zr4 zr4 vss {cwire*cscale}
Cw_zr4_n zr4_n vss {cwire*cscale}
Cw_prb4 prb4 vss {cwire*cscale}
Cw_p4 p4 vss {cwire*cscale}
Cw_mod0 mod0 vss {cwire*cscale}
Cw_mod1 mod1 vss {cwire*cscale}
Cw_mod2 mod2 vss {cwire*cscale}
Cw_mod3 mod3 vss {cwire*cscale}
Cw_out0 out0 vss {cwire*cscale}
Cw_out1 out1 vss {cwire*cscale}
Cw_out2 out2 vss {cwire*cscale}
Cw_out3 out3 vss {cwire*cscale}
Cw_mod2_in mod2_in vss {cwire*cscale}
Cw_clk3 clk3 vss {cwire*cscale}
Cw_mod3b mod3b vss {cwire*cscale}
Cw_mi_s mi_s vss {cwire*cscale}
Cw_en en vss {cwire*cscale}
Cw_en_s en_s vss {cwire*cscale}
Cw_clk3b clk3b vss {cwire*cscale}
Cw_ck_s ck_s vss {cwire*cscale}
Cw_xf_c xf_c vss {cwire*cscale}
Cw_xf xf vss {cwire*cscale}
Cw_yf yf vss {cwire*cscale}
Cw_yf_n yf_n vss {cwire*cscale}
Cw_zf zf vss {cwire*cscale}
Cw_zf_n zf_n vss {cwire*cscale}
.ends divider
