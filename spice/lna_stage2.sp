* lna_stage2 output cascode
* As in lna_stage1, each device terminal on an RF net is a pin, and lna_core
* routes every RF connection between devices.
.subckt lna_stage2 inp inn b3p b3n
+ q3p1_c q3p1_b q3p1_e q3p2_c q3p2_b q3p2_e q3p3_c q3p3_b q3p3_e q3p4_c q3p4_b q3p4_e q3p5_c q3p5_b q3p5_e
+ q3n1_c q3n1_b q3n1_e q3n2_c q3n2_b q3n2_e q3n3_c q3n3_b q3n3_e q3n4_c q3n4_b q3n4_e q3n5_c q3n5_b q3n5_e
+ q4p_c q4p_b q4p_e q4n_c q4n_b q4n_e rb2p rb2n rq2p rq2n casb csp csn coutp coutn outp outn
+ vb2 vcas vtank vdd vss

* interstage coupling
xcmp inp b3p cap_cmim w=21u l=21u $ 0.66 pF, over 5 times the Q3 input capacitance
xcmn inn b3n cap_cmim w=21u l=21u $ as xcmp

* output pair in chain order, p1 p4 p2 p5 p3 over n3 n1 n4 n2 n5, mirrored as
* in lna_stage1
* Five instances a side, for the same mismatch reason as the input pair.
xq3p1 q3p1_c q3p1_b q3p1_e vss npn13G2 Nx=1 $ 5 emitters a side carry 4 mA, 0.8 mA an emitter, the nearest whole count to stage 1's density
xq3n1 q3n1_c q3n1_b q3n1_e vss npn13G2 Nx=1 $ as xq3p1
xq3p2 q3p2_c q3p2_b q3p2_e vss npn13G2 Nx=1 $ as xq3p1
xq3n2 q3n2_c q3n2_b q3n2_e vss npn13G2 Nx=1 $ as xq3p1
xq3p3 q3p3_c q3p3_b q3p3_e vss npn13G2 Nx=1 $ as xq3p1
xq3n3 q3n3_c q3n3_b q3n3_e vss npn13G2 Nx=1 $ as xq3p1
xq3p4 q3p4_c q3p4_b q3p4_e vss npn13G2 Nx=1 $ as xq3p1
xq3n4 q3n4_c q3n4_b q3n4_e vss npn13G2 Nx=1 $ as xq3p1
xq3p5 q3p5_c q3p5_b q3p5_e vss npn13G2 Nx=1 $ as xq3p1
xq3n5 q3n5_c q3n5_b q3n5_e vss npn13G2 Nx=1 $ as xq3p1

* cascodes
xq4p q4p_c q4p_b q4p_e vss npn13G2 Nx=10 $ the output match is sized on its collector capacitance
xq4n q4n_c q4n_b q4n_e vss npn13G2 Nx=10 $ as xq4p

* base feeds
xrb2p rb2p vb2 vss rppd w=1u l=1.9u $ about 550 ohm, so the base DC settles within about 20 cycles under drive; copied in the lna_bias reference
xrb2n rb2n vb2 vss rppd w=1u l=1.9u $ as xrb2p

* cascode base decap
xrcas vcas casb vss rppd w=2u l=1.5u $ about 230 ohm, damps the vcas route against xccas
xccas casb vss cap_cmim w=26u l=26u $ 1 pF

* output tank
xrq2p rq2p vtank vss rppd w=2u l=0.6u $ about 110 ohm across Lc2, the real part that the output match transforms to 50 ohm, low enough that the match holds at every corner
xrq2n rq2n vtank vss rppd w=2u l=0.6u $ as xrq2p

* The Lc2 supply ends meet on vtank, a differential virtual ground. The
* resistor to the decoupled supply damps only common-mode currents.
xrcm vtank vdd vss rsil w=4u l=6u $ about 13 ohm, 100 mV at 8 mA

* supply decap
xcdd vdd vss cap_cmim w=36u l=36u $ 1.9 pF at the stage
* Damp the supply: the bond wire rings with the decaps near 20 GHz and the
* shared supply then closes a common-mode loop through both stages.
xcdmp vdd sdmp cap_cmim w=60u l=60u $ 5.4 pF, larger than the plain decap so it sets the damping
xrdmp sdmp vss vss rsil w=10u l=7u $ about 6 ohm, near the characteristic impedance of the bond wire and decaps

* output match, high-pass: Lc2 shunt, a short series line, Cs, then Cout in series
xcsp csp vss cap_cmim w=2.35u l=2.35u $ 8.3 fF trims the match across the band
xcsn csn vss cap_cmim w=2.35u l=2.35u $ as xcsp
xcoutp coutp outp cap_cmim w=5.65u l=5.65u $ 48 fF series arm of the match and DC block, with Lc2 it lifts 50 ohm to the collector's level
xcoutn coutn outn cap_cmim w=5.65u l=5.65u $ as xcoutp

.ends lna_stage2
