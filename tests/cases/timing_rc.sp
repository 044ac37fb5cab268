RC step of 1 ns time constant for tests/timing.test
* ------------------------------------------------------------------------------
* tests/cases/timing_rc.sp
* A 1 kohm, 1 pF step response: v(b) crosses 0.5 V at ln 2 ns.
* ------------------------------------------------------------------------------
V1 a 0 PULSE(0 1 0 1f 1f 10n 20n)
R1 a b 1k
C1 b 0 1p
.end
