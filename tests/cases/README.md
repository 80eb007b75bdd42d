# Test cases

The tests run `rc.cir` and `step_rc.cir` through ngspice 45 in a temporary folder and read the raw
files that they write. The truncated raw file is the first 4096 bytes of `step.raw`, cut in the test
itself. No raw file is kept here.

The stand-in decks for the trim take the place of the corner header, the leaf cells, the macro and the
bench fragment. Their supply current is 29 uA plus 4 uA for each code step, so the trim settles on
code 8 at 61 uA. `trim_cycle_broken.cir` has an undefined parameter, `trim_cycle_silent.cir` prints no
current, and `trim_cycle_fallback.cir` prints ngspice's note of a transient operating-point fallback.

`rule_layouts.py` draws the layouts for the layout rule tests with klayout.db on the SG13G2 layer
numbers. Each case is written as a GDS file, with a top cell of the same name, into the folder that the
test passes in, so no GDS file is kept here. In `known_distance` the far corner of the N+ area lies 12 um
across and 5 um up from the tie, so the worst point is 13 um away. The spacing cases place a 0.2 um line
beside a 1 um wide line, 0.23 um away over a 3 um run on Metal1 and on Metal2, and 0.2 um away over a
2 um or a 0.8 um run on Metal1.

`mismatch_hv.lib` holds stand-in HV mismatch coefficients in the kit's parameter names, with round values
unlike the kit's, so that the trim yield tests can tell which file a sigma came from. `yield_header.spice`
stands in for a corner header at 3.3 V.
