# Noise bench: the ring noise deck's operating points at ff

## Seen

1. At ff (-40 °C) every one of the 48 operating points of the ring noise deck failed, and the bench stopped after 14.5 CPU minutes ("Review of the margins work", finding 23).
2. With each phase in its own run and a node set of every node taken from the kicked run, the first phase at ff still failed after 1.7 CPU minutes: dynamic and true gmin stepping and source stepping failed, then "Transient op failed, timestep too small", with every node of the deck at NaN (hand runs of the bench's ring decks in a scratch folder, band 4, Vc = 0.3724 V).
3. At tt the same runs converged, but the check of the operating point against the node set stopped at phase 11: xbuffer.open sat at 0 V against 0.7 V in the kicked run, and at every phase the output buffer's nodes sat hundreds of millivolts from their transient values.

## Cause

The output buffer. Its input sits behind its 20 fF coupling capacitor, so at DC it rests at the self-bias of its input inverter whatever ring_p is held at; the restoring inverter then sits near mid-level and clocks both latches of the gate flop half open. At -40 °C ngspice finds no operating point for it: the buffer alone in the deck failed in 0.1 CPU minutes, and so did the buffer started from the node set of its own settled transient (3 ns at the phase's holds), and the buffer with any one of its devices or capacitors left out. A shunt of 1 GΩ on every node (`.option rshunt=1e9`) let it converge, which points at the nearly floating nodes between its off devices. The ring and bias cell alone converged at the same phase.

## Fix

The ring noise deck leaves the output buffer out. ring_p is held there, so the buffer's input takes no current, and its own noise reaches ring_p only through the coupling capacitor: in the hand runs at tt with the buffer in, its devices gave 5e-6 of the ring's white noise coefficient, and the ring's coefficients agreed within 5e-6 with and without it. The kicked run keeps the buffer as the ring's load. Each phase runs on its own from a node set of every ring and bias node at that phase of the kicked run, and the bench fails a phase whose run fails or whose quiet nodes (under 20 mV of swing over the cycle) sit more than 20 mV from the kicked run. In `signoff sim signoff/duffel_clock.toml noise --corner ff --out build/noise.ff` on ddf4d5b all 12 phases converged without gmin or source stepping, within 6.7 mV of the kicked run, in under 0.1 CPU minutes together, and the bench gave 6.415 ps at ff in 3.46 CPU minutes. At tt and ss (a64fccf) no phase needed stepping either, within 8.5 and 11.1 mV, and the jitter did not move (8.058 and 10.32 ps).
