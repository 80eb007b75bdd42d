# Test cases

The tests run `rc.cir` and `step_rc.cir` through ngspice 45 in a temporary folder and read the raw
files that they write. The truncated raw file is the first 4096 bytes of `step.raw`, cut in the test
itself. No raw file is kept here.

The stand-in decks for the trim take the place of the corner header, the leaf cells, the macro and the
bench fragment. Their supply current is 29 uA plus 4 uA for each code step, so the trim settles on
code 8 at 61 uA. `trim_cycle_broken.cir` has an undefined parameter, `trim_cycle_silent.cir` prints no
current, and `trim_cycle_fallback.cir` prints ngspice's note of a transient operating-point fallback.
