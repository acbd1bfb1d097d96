# Loop: the settling run's first detector pulse moved Vc at ss

## Seen

At ss the settling run's first clk_div edge came late, and the detector's pulse from the reference
edge at the start lasted until then, with the pump at the loop's code. Vc stood at 0.3146 V at the
settled instant, 6.72 ns, against a preset of 0.3266 V, and the dump node had followed it (+0.84 mV
from the run's own Vc), so the check against the run's own Vc passed while the settled state put
Vc, the dump node and the buffer 12 mV apart from the state the buffer, the pump and the ring had
settled in (`signoff sim signoff/duffel_clock.toml loop --corner ss` on commit 453141a, schematic).
At tt the first clk_div edge came within 0.2 ns and Vc moved 0.1 mV.

## Cause

The settling run starts the detector with a reference edge so that it ends reset and idle, and the
pump acts on that edge until the divider's first edge, whose time depends on how the divider
starts at the corner.

## Fix

You settle the core with the pump at code 0, its nodes from their operating point there, so that Vc
holds at the preset, and you measure the dump node against the preset, not the run's own Vc. The
pump-off runs take that state as it is, and the closed-loop run takes it with the pump, its buffer
and the code lines at their operating point at the loop's code and the trimmed preset.
