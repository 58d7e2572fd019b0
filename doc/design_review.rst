Design review cases
===================

Cases raised against the plan after the first design review, each entered here where it held
for the plan, in the project's own words, with where it is handled. The first review's findings
(R1 to R9) and the runs that close them are in docs/review.md.

Case 1: the settling model is fitted at one step size
-----------------------------------------------------

Held for the plan. The plan fits the model's settling gain g(Δ) from one time constant and one
slew rate taken on the settle bench, which applies a single 1.0 V reference step. At -3 dBFS the
first integrator sees |u - y| from about 0.29 V to 1.71 V, so the model extrapolates above
1.0 V. A class AB stage has no single slew rate: if the sources or cascodes lose headroom on
large steps, the part of a step above 1.0 V slews more slowly, the error at 1.7 V can grow from
about 0.06% to about 0.5%, and HD3 moves from about -91 dBc to about -73 dBc, while the settle
row at 1.0 V, the 3% agreement row and the DC rows all still pass.

Shortest run that shows it, on the transistors: the settle bench's circuit (integ1 with clkgen,
daclogic and bias, loaded by integ2; schematic with wire loads) with a differential input of
-0.7 V applied from the measured cycle on, so that CS1 sees |u - y| = 1.7 V
(``python3 tools/gen/gen_settle.py build/dev/settle_u07.sp -0.7``, then ``signoff sim`` at tt).
Its information line gave v1 before the step 0.000271 V, 85 ns after p2's rise -0.283001 V, and
the 2 us final value -0.283003 V: an error of about 0.0007% of the 0.283 V step (the printed
digits' resolution), against 0.00019% for the 1.0 V step of the settle row at tt. So at tt this
OTA shows no loss of slew rate on the larger step; the other corners were not run for this
case.

Rule for the model (not built yet): its characterisation runs integ1 steps at several |Δ|
from 0.3 V to 2.0 V at each corner, and g(Δ) is interpolated from those measured errors rather
than built from one time constant and one slew rate. Until the model exists the case stands on
the pending list (signoff/pending, key model-step-sweep).
