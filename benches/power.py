"""Power at 4.5 GHz"""

import core
import measure
import spice
from spice import BenchError, say

TARGET_HZ = 4.5e9
RATIO = 18
ICP_CODE = 18
START = 20e-9
STOP = 40e-9
SETTLE_TIME = "10n"

# Hold the core to the loop bench's 4 ps step
STEPS = ["4p", "2.5p"]
FIRST_EDGE = 1.5e-9


def body():
    env = spice.corner()
    run, parents = core.core_folder(env, "power")

    # Find the lock point of 4.5 GHz
    band, at_vmid = core.find_band(run, env, parents, TARGET_HZ)
    vc, _, frequency = core.lock_point(run, env, parents, band, TARGET_HZ, core.VMID, at_vmid)
    step, intrinsic = core.dtc_step(run, env, parents)
    gain = core.gain_code(TARGET_HZ, step)
    say(f"band {band}, Vc {vc:.4f} V gives {frequency / 1e9:.4f} GHz; DTC gain {gain}")

    # Settle the core at the lock point
    params = {**core.bits("icp", ICP_CODE, 6), **core.bits("band", band, 4),
              **core.bits("div", RATIO, 5)}
    core.write_preset(run, vc)
    _, first_edge = core.settled_state(run, env, parents, params, SETTLE_TIME, vc, FIRST_EDGE)

    # Run the core with the pump on at an integer ratio
    # Put the first reference edge on the first divider edge, so that the loop starts in lock.
    delay = first_edge - intrinsic - gain * step - 10e-12
    params = {**params, "ref_period": 1 / core.REFERENCE_HZ, "ref_delay": delay,
              "stop_time": f"{STOP:g}", **core.bits("code", gain, 8)}
    spice.run_with_retry(spice.ROOT / "benches/power/power.sp", run, params, STEPS, parents)
    wave = spice.waveforms(run / "power.dat")
    time = wave["time"]
    power = measure.mean_power(time, -wave["i(Vdd)"], env["vdd"], START, STOP)
    output = measure.frequency(time, wave["v(clk_out)"], 0.5 * env["vdd"], start=START)
    if abs(output / TARGET_HZ - 1) > 0.02:
        raise BenchError(f"clk_out runs at {output / 1e9:.3f} GHz, not near 4.5 GHz")
    say(f"clk_out {output / 1e9:.4f} GHz, supply {power / env['vdd'] * 1e3:.3f} mA")
    spice.figure("total_mw", power * 1e3)
    spice.figure("clk_out_ghz", output / 1e9)
    spice.figure("cpu_minutes", spice.cpu_minutes())


if __name__ == "__main__":
    spice.main(body)
