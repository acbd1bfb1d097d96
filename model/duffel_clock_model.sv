// Analog core model

`timescale 1ps/1fs

module duffel_clock_model
    import model_parameters::*;
(
    input  logic       ref_clk,
    input  logic [7:0] dtc_code,
    input  logic [4:0] div_ctrl,
    input  logic [5:0] icp,
    input  logic [3:0] band,
    input  logic       en,
    input  logic       preset,
    input  logic [4:0] trim,
    input  logic       sampler_zero,
    input  real        temperature,
    input  logic       divider_stop,
    output logic       ref_d,
    output logic       clk_div,
    output logic       early
);

    int  filter_revision, kicks, beyond_table, vco_revision, pulse_side;
    real filter_start_time, filter_start_vc, filter_mean_vc, filter_tau, charge, skew;
    real pulse_start, pulse_span, pulse_scale;
    real vco_start_time, vco_start_phase, vco_final_frequency, vco_frequency_swing, vco_tau;

    dtc_model dtc (
        .ref_clk(ref_clk), .dtc_code(dtc_code), .temperature(temperature), .ref_d(ref_d)
    );

    charge_pump_model pump (
        .ref_d(ref_d), .clk_div(clk_div), .en(en), .icp(icp), .temperature(temperature),
        .filter_start_time(filter_start_time), .filter_start_vc(filter_start_vc),
        .filter_mean_vc(filter_mean_vc), .filter_tau(filter_tau),
        .kicks(kicks), .beyond_table(beyond_table), .charge(charge), .skew(skew),
        .pulse_side(pulse_side), .pulse_start(pulse_start), .pulse_span(pulse_span), .pulse_scale(pulse_scale)
    );

    loop_filter_model filter (
        .preset(preset), .kicks(kicks), .charge(charge), .pulse_side(pulse_side), .pulse_start(pulse_start),
        .pulse_span(pulse_span), .pulse_scale(pulse_scale), .temperature(temperature),
        .revision(filter_revision), .start_time(filter_start_time), .start_vc(filter_start_vc),
        .mean_vc(filter_mean_vc), .tau(filter_tau)
    );

    ring_vco_model vco (
        .band(band), .en(en), .temperature(temperature),
        .filter_revision(filter_revision), .filter_start_time(filter_start_time),
        .filter_start_vc(filter_start_vc), .filter_mean_vc(filter_mean_vc), .filter_tau(filter_tau),
        .revision(vco_revision), .start_time(vco_start_time), .start_phase(vco_start_phase),
        .final_frequency(vco_final_frequency), .frequency_swing(vco_frequency_swing), .tau(vco_tau)
    );

    divider_model divider (
        .div_ctrl(div_ctrl), .stop(divider_stop),
        .vco_revision(vco_revision), .vco_start_time(vco_start_time),
        .vco_start_phase(vco_start_phase), .vco_final_frequency(vco_final_frequency),
        .vco_frequency_swing(vco_frequency_swing), .vco_tau(vco_tau),
        .clk_div(clk_div)
    );

    sampler_model sampler (
        .ref_d(ref_d), .clk_div(clk_div), .zero(sampler_zero), .trim(trim), .early(early)
    );

endmodule
