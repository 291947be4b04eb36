* Threshold taps bench model

.subckt taps main dummy
+ tap0_6 tap0_5 tap0_4 tap0_3 tap0_2 tap0_1 tap0_0
+ tap1_6 tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0
+ tap2_6 tap2_5 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ out06 out10 out14 ref ref06 ref10 ref14 vnw vdda vss

* gain 3.5 / k from the CTLE, inverted and compressed alike on every output
bs06 s06 vss v = v(vdda) / 2 - 0.5 * tanh((v(main) - v(vdda) / 2) * 3.5 / 0.6 / 0.5)
bs10 s10 vss v = v(vdda) / 2 - 0.5 * tanh((v(main) - v(vdda) / 2) * 3.5 / 1.0 / 0.5)
bs14 s14 vss v = v(vdda) / 2 - 0.5 * tanh((v(main) - v(vdda) / 2) * 3.5 / 1.4 / 0.5)
bsref sref vss v = v(vdda) / 2 - 0.5 * tanh((v(dummy) - v(vdda) / 2) * 3.5 / 0.5)

* output poles near 4 GHz with the slicer load
r06 s06 out06 1k
c06 out06 vss 25f
r10 s10 out10 1k
c10 out10 vss 25f
r14 s14 out14 1k
c14 out14 vss 25f

* decoupled decision common mode, and each level's slicer ref pins
rref sref ref 1k
cref ref vss 1p
rref06 ref ref06 200
cref06 ref06 vss 25f
rref10 ref ref10 200
cref10 ref10 vss 25f
rref14 ref ref14 200
cref14 ref14 vss 25f

* supply load at the budget of stages 4 and 5, 8 mW
rsupply vdda vss 180
.ends taps
