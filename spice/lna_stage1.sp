* lna_stage1 input cascode
* Every RF connection between two devices is a route of lna_core, so each
* device terminal on an RF net is a pin of its own. Only supply, bias and
* damping straps are wired inside the leaf.
.subckt lna_stage1 rfp rfn lbp lbn
+ q1p1_c q1p1_b q1p1_e q1p2_c q1p2_b q1p2_e q1p3_c q1p3_b q1p3_e q1p4_c q1p4_b q1p4_e
+ q1n1_c q1n1_b q1n1_e q1n2_c q1n2_b q1n2_e q1n3_c q1n3_b q1n3_e q1n4_c q1n4_b q1n4_e
+ q2p_c q2p_b q2p_e q2n_c q2n_b q2n_e rb1p rb1n casb vb1 vcas vtank vdd vss

* input DC blocks
xcinp rfp lbp cap_cmim w=18u l=18u $ 0.49 pF, over 5 times the Q1 input capacitance, so its spread barely moves the match
xcinn rfn lbn cap_cmim w=18u l=18u $ as xcinp

* input pair in chain order, p1 p3 p4 p2 over n3 n1 n2 n4, the n row the
* mirror image of the p row, so every p route has an n route of its own length
* Four instances a side, because the kit's mismatch draws 10 % of area per
* instance whatever its Nx, and the stage current follows their mean.
xq1p1 q1p1_c q1p1_b q1p1_e vss npn13G2 Nx=1 $ 4 emitters a side carry 3 mA, 0.75 mA an emitter; at 3 mA the noise figure is lowest with 4 emitters, not 8 or 12
xq1n1 q1n1_c q1n1_b q1n1_e vss npn13G2 Nx=1 $ as xq1p1
xq1n2 q1n2_c q1n2_b q1n2_e vss npn13G2 Nx=1 $ as xq1p1
xq1p2 q1p2_c q1p2_b q1p2_e vss npn13G2 Nx=1 $ as xq1p1
xq1n3 q1n3_c q1n3_b q1n3_e vss npn13G2 Nx=1 $ as xq1p1
xq1p3 q1p3_c q1p3_b q1p3_e vss npn13G2 Nx=1 $ as xq1p1
xq1p4 q1p4_c q1p4_b q1p4_e vss npn13G2 Nx=1 $ as xq1p1
xq1n4 q1n4_c q1n4_b q1n4_e vss npn13G2 Nx=1 $ as xq1p1

* cascodes
xq2p q2p_c q2p_b q2p_e vss npn13G2 Nx=9 $ larger than Q1, which lowers the cascode's share of the noise at slow_hot
xq2n q2n_c q2n_b q2n_e vss npn13G2 Nx=9 $ as xq2p

* base feeds
xrb1p rb1p vb1 vss rppd w=0.5u l=3.6u $ 2 kohm keeps its noise near 0.1 dB; lna_bias copies it in its reference
xrb1n rb1n vb1 vss rppd w=0.5u l=3.6u $ as xrb1p

* cascode base decap
xrcas vcas casb vss rppd w=2u l=1.5u $ about 230 ohm, so the vcas route cannot ring with xccas
xccas casb vss cap_cmim w=26u l=26u $ 1 pF, a few ohms at 60 GHz for the common mode

* The Lc1 supply ends meet on vtank, a differential virtual ground. The
* resistor to the decoupled supply damps only common-mode currents.
xrcm vtank vdd vss rsil w=4u l=6u $ about 13 ohm, 80 mV at 6 mA

* supply decap
xcdd vdd vss cap_cmim w=36u l=36u $ 1.9 pF at the stage
* Damp the supply: the bond wire rings with the decaps near 20 GHz and the
* shared supply then closes a common-mode loop through both stages.
xcdmp vdd sdmp cap_cmim w=60u l=60u $ 5.4 pF, larger than the plain decap so it sets the damping
xrdmp sdmp vss vss rsil w=10u l=7u $ about 6 ohm, near the characteristic impedance of the bond wire and decaps

.ends lna_stage1
