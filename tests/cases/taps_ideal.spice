* Ideal threshold taps with known stage 4 ratios

* Each output is 0.6 V - 0.5 tanh(4 g (input - pivot)). The dummy has g = 1 and
* level k has g = (1 + error / 100) / k, so each level's ratio error is known and
* stage 5's compression is the same on every output. Each level's ref pin
* follows ref, as through its switch.
.subckt taps main dummy
+ tap0_6 tap0_5 tap0_4 tap0_3 tap0_2 tap0_1 tap0_0
+ tap1_6 tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0
+ tap2_6 tap2_5 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ out06 out10 out14 ref ref06 ref10 ref14 vnw vdda vss
bout06 out06 vss v = 0.6 - 0.5 * tanh(4 * (1 + {error06} / 100) / 0.6 * (v(main) - {pivot}))
bout10 out10 vss v = 0.6 - 0.5 * tanh(4 * (1 + {error10} / 100) / 1.0 * (v(main) - {pivot}))
bout14 out14 vss v = 0.6 - 0.5 * tanh(4 * (1 + {error14} / 100) / {level14} * (v(main) - {pivot}))
bref ref vss v = 0.6 - 0.5 * tanh(4 * (v(dummy) - {pivot}))
vref06 ref06 ref 0
vref10 ref10 ref 0
vref14 ref14 ref 0
.ends taps
