# Sampler: the latch hung near balance

## Seen

The first sampler drove the pair's negative input from the data path's bank stage, a node that falls in about 40 ps, and had no path between the pair's drains. Near the flip point the sampler bench stopped with "timestep too small" 100 to 400 ps after the reference edge, and a probe run (code 8, skew -8.44 ps, tt, second-order gear) showed out_n at 0.5 V and out_p at 0.35 V more than 100 ps after the clock rose. With the trapezoidal rule the run also stopped at skews far from the flip, about 80 ps after the edge, whenever the data inputs switched under a latch that had already decided late.

## Cause

The data edge reached the pair after the clock, so the pair's inputs reversed during evaluation. The side that was winning lost its path to the tail as its own input turned off, and its drain node floated at 0.3 V, so neither output could finish. The slow bank node on one input widened the window in which this happened.

## Fix

Both pair inputs come from sharp stages after the data path's bank (data and its inverse), and a one-fin device with its gate at VDD bridges the pair's drains, so the losing side still reaches the tail. The deck integrates by second-order gear. A run that still stalls near balance is rerun once with its skews moved by half their spacing. At tt the bench then ran its 60 runs with no stall.
