# Co-simulation lost under a path with capitals

## What failed

The top bench passed cal_fsm's Icarus image to d_cosim by its absolute path under build/logic. From a checkout whose path holds capital letters, ngspice looked the image up under the lowercased path, printed "Unable to open input file" and "mismatched XSPICE/co-simulator input counts: 1/0", and went on with every logic output held low. Neither message failed the bench.

## Cause

ngspice lowercases the strings of d_cosim's sim_args. The warning is only a warning, and the bench's log check looked for errors alone.

## Fix

The top bench compiles its image (cal_fsm with the bench's sequencer) into the run folder and passes it by a bare name, which benches/top/cosim.sh refuses when it holds a slash or a capital. The same file fails the run when the log holds either message. tests/test_cosim_path.py co-simulates an inverter from a folder with capitals in its path: by the bare name it reads the right levels, and by the absolute path the log check fails. A top run from a checkout under /work/CapsCheckout (see doc/step-convergence.md for the run) calibrated as from the usual path.
