# Reset test: unreset registers passed

**Seen.** The design review (section "Review of the margins work", finding 34) removed the reset of icp_k or of mu from copies of regs.sv: icp was unknown 40 cycles after release and a DTC read returned unknown bits, yet the reset test reported unknown_outputs = 0. The two planted faults `icp_k_unreset` and `mu_unreset` applied to copies of commit 643ad2a with the reset test of commit 3152e49 give the same: unknown_outputs = 0 for both (`signoff sim signoff/duffel_clock.toml reset`, Icarus), while `clock_gate_unreset` gives 1.

**Cause.** The test sampled the outputs four times within about six cycles of release and read STATUS only. The pump law's serial divider first updates icp about 20 cycles after release, and MU shows on no pin until LMS runs at lock, only in a read of DTC.

**Fix.** The test samples every output 1 ns after each reference edge for 200 cycles after release (401 samples with the one in reset), reads all 23 mapped words in that time, and the bench refuses a summary with another count of samples or of error-free reads. On commit 643ad2a the clean logic gives unknown_outputs = 0, and the patched copies give 14 for `icp_k_unreset` (icp and ICP bits 7:0), 4 for `mu_unreset` (DTC bits 11:8) and 1 for `clock_gate_unreset` (`signoff sim signoff/duffel_clock.toml reset`, Icarus). Both new faults are in the configuration with fails = "spec:logic_reset".
