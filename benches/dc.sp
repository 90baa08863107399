* dc bench, operating point after a supply ramp
.include spice/seriesmatchlna.sp
.option method=gear

* supply ramp through its bond wire
vsup sup 0 pwl(0 0 1u {vdd})
lsup sup supl 0.5n
rsup supl vdd 0.5

* amplifier, trim code 00, 50-ohm ports
xdut inp inn outp outn vdd 0 0 0 seriesmatchlna
rinp inp 0 50
rinn inn 0 50
routp outp 0 50
routn outn 0 50

.control
* Take the operating point from a transient, because a failed .op would
* silently fall back to a transient one and could leave the core off.
save i(vsup) l.xdut.xcore.xr1.lser_vdd1_1#branch l.xdut.xcore.xr2.lser_vdd2_1#branch
save l.xdut.xcore.xlc1p.lser#branch l.xdut.xcore.xlc1n.lser#branch l.xdut.xcore.xlc2p.lser#branch l.xdut.xcore.xlc2n.lser#branch
save v(xdut.xcore.s1_q1p1_c) v(xdut.xcore.s1_q1p1_b) v(xdut.xcore.s1_q1p1_e) v(xdut.xcore.s1_q1p2_c) v(xdut.xcore.s1_q1p2_b) v(xdut.xcore.s1_q1p2_e)
save v(xdut.xcore.s1_q1p3_c) v(xdut.xcore.s1_q1p3_b) v(xdut.xcore.s1_q1p3_e) v(xdut.xcore.s1_q1p4_c) v(xdut.xcore.s1_q1p4_b) v(xdut.xcore.s1_q1p4_e)
save v(xdut.xcore.s1_q1n1_c) v(xdut.xcore.s1_q1n1_b) v(xdut.xcore.s1_q1n1_e) v(xdut.xcore.s1_q1n2_c) v(xdut.xcore.s1_q1n2_b) v(xdut.xcore.s1_q1n2_e)
save v(xdut.xcore.s1_q1n3_c) v(xdut.xcore.s1_q1n3_b) v(xdut.xcore.s1_q1n3_e) v(xdut.xcore.s1_q1n4_c) v(xdut.xcore.s1_q1n4_b) v(xdut.xcore.s1_q1n4_e)
save v(xdut.xcore.s1_q2p_c) v(xdut.xcore.s1_q2p_b) v(xdut.xcore.s1_q2p_e) v(xdut.xcore.s1_q2n_c) v(xdut.xcore.s1_q2n_b) v(xdut.xcore.s1_q2n_e)
save v(xdut.xcore.s2_q3p1_c) v(xdut.xcore.s2_q3p1_b) v(xdut.xcore.s2_q3p1_e) v(xdut.xcore.s2_q3p2_c) v(xdut.xcore.s2_q3p2_b) v(xdut.xcore.s2_q3p2_e)
save v(xdut.xcore.s2_q3p3_c) v(xdut.xcore.s2_q3p3_b) v(xdut.xcore.s2_q3p3_e) v(xdut.xcore.s2_q3p4_c) v(xdut.xcore.s2_q3p4_b) v(xdut.xcore.s2_q3p4_e)
save v(xdut.xcore.s2_q3p5_c) v(xdut.xcore.s2_q3p5_b) v(xdut.xcore.s2_q3p5_e) v(xdut.xcore.s2_q3n1_c) v(xdut.xcore.s2_q3n1_b) v(xdut.xcore.s2_q3n1_e)
save v(xdut.xcore.s2_q3n2_c) v(xdut.xcore.s2_q3n2_b) v(xdut.xcore.s2_q3n2_e) v(xdut.xcore.s2_q3n3_c) v(xdut.xcore.s2_q3n3_b) v(xdut.xcore.s2_q3n3_e)
save v(xdut.xcore.s2_q3n4_c) v(xdut.xcore.s2_q3n4_b) v(xdut.xcore.s2_q3n4_e) v(xdut.xcore.s2_q3n5_c) v(xdut.xcore.s2_q3n5_b) v(xdut.xcore.s2_q3n5_e)
save v(xdut.xcore.s2_q4p_c) v(xdut.xcore.s2_q4p_b) v(xdut.xcore.s2_q4p_e) v(xdut.xcore.s2_q4n_c) v(xdut.xcore.s2_q4n_b) v(xdut.xcore.s2_q4n_e)
save v(xdut.xcore.b_vdd) v(xdut.xcore.b_vcas) v(xdut.xcore.b_vb1) v(xdut.xcore.b_vb2)
save v(xdut.xcore.xbias.mirror) v(xdut.xcore.xbias.diode) v(xdut.xcore.xbias.ptat)
save v(xdut.xcore.xbias.extra) v(xdut.xcore.xbias.sense)
save v(xdut.xcore.xbias.gate1) v(xdut.xcore.xbias.coll1) v(xdut.xcore.xbias.base1)
save v(xdut.xcore.xbias.pulle1)
save v(xdut.xcore.xbias.gate2) v(xdut.xcore.xbias.coll2) v(xdut.xcore.xbias.base2)
save v(xdut.xcore.xbias.pulle2)
tran 10n 8u
let last = length(time) - 1
let supply = -i(vsup)
let supply_ma = supply[last]*1e3
echo "dc: supply current at the end of the ramp $&supply_ma mA"

* name the nets of the stages, the routes and the bias block
set bias = xdut.xcore.xbias
set core = xdut.xcore

* collect collector, base and emitter of every HBT
* Parallel units of the bias block that share all three nets are listed once.
* The reference units' own emitter nets have no names once extracted, and
* sit within a millivolt of vss, so their collector voltage stands for Vce.
let vce = vector(30)
let vbase = vector(30)
let vce[0] = v({$core}.s1_q1p1_c)[last] - v({$core}.s1_q1p1_e)[last]
let vbase[0] = v({$core}.s1_q1p1_b)[last]
let vce[1] = v({$core}.s1_q1p2_c)[last] - v({$core}.s1_q1p2_e)[last]
let vbase[1] = v({$core}.s1_q1p2_b)[last]
let vce[2] = v({$core}.s1_q1p3_c)[last] - v({$core}.s1_q1p3_e)[last]
let vbase[2] = v({$core}.s1_q1p3_b)[last]
let vce[3] = v({$core}.s1_q1p4_c)[last] - v({$core}.s1_q1p4_e)[last]
let vbase[3] = v({$core}.s1_q1p4_b)[last]
let vce[4] = v({$core}.s1_q1n1_c)[last] - v({$core}.s1_q1n1_e)[last]
let vbase[4] = v({$core}.s1_q1n1_b)[last]
let vce[5] = v({$core}.s1_q1n2_c)[last] - v({$core}.s1_q1n2_e)[last]
let vbase[5] = v({$core}.s1_q1n2_b)[last]
let vce[6] = v({$core}.s1_q1n3_c)[last] - v({$core}.s1_q1n3_e)[last]
let vbase[6] = v({$core}.s1_q1n3_b)[last]
let vce[7] = v({$core}.s1_q1n4_c)[last] - v({$core}.s1_q1n4_e)[last]
let vbase[7] = v({$core}.s1_q1n4_b)[last]
let vce[8] = v({$core}.s1_q2p_c)[last] - v({$core}.s1_q2p_e)[last]
let vbase[8] = v({$core}.s1_q2p_b)[last]
let vce[9] = v({$core}.s1_q2n_c)[last] - v({$core}.s1_q2n_e)[last]
let vbase[9] = v({$core}.s1_q2n_b)[last]
let vce[10] = v({$core}.s2_q3p1_c)[last] - v({$core}.s2_q3p1_e)[last]
let vbase[10] = v({$core}.s2_q3p1_b)[last]
let vce[11] = v({$core}.s2_q3p2_c)[last] - v({$core}.s2_q3p2_e)[last]
let vbase[11] = v({$core}.s2_q3p2_b)[last]
let vce[12] = v({$core}.s2_q3p3_c)[last] - v({$core}.s2_q3p3_e)[last]
let vbase[12] = v({$core}.s2_q3p3_b)[last]
let vce[13] = v({$core}.s2_q3p4_c)[last] - v({$core}.s2_q3p4_e)[last]
let vbase[13] = v({$core}.s2_q3p4_b)[last]
let vce[14] = v({$core}.s2_q3p5_c)[last] - v({$core}.s2_q3p5_e)[last]
let vbase[14] = v({$core}.s2_q3p5_b)[last]
let vce[15] = v({$core}.s2_q3n1_c)[last] - v({$core}.s2_q3n1_e)[last]
let vbase[15] = v({$core}.s2_q3n1_b)[last]
let vce[16] = v({$core}.s2_q3n2_c)[last] - v({$core}.s2_q3n2_e)[last]
let vbase[16] = v({$core}.s2_q3n2_b)[last]
let vce[17] = v({$core}.s2_q3n3_c)[last] - v({$core}.s2_q3n3_e)[last]
let vbase[17] = v({$core}.s2_q3n3_b)[last]
let vce[18] = v({$core}.s2_q3n4_c)[last] - v({$core}.s2_q3n4_e)[last]
let vbase[18] = v({$core}.s2_q3n4_b)[last]
let vce[19] = v({$core}.s2_q3n5_c)[last] - v({$core}.s2_q3n5_e)[last]
let vbase[19] = v({$core}.s2_q3n5_b)[last]
let vce[20] = v({$core}.s2_q4p_c)[last] - v({$core}.s2_q4p_e)[last]
let vbase[20] = v({$core}.s2_q4p_b)[last]
let vce[21] = v({$core}.s2_q4n_c)[last] - v({$core}.s2_q4n_e)[last]
let vbase[21] = v({$core}.s2_q4n_b)[last]
let vce[22] = v({$bias}.diode)[last]
let vbase[22] = v({$bias}.diode)[last]
let vce[23] = v({$bias}.mirror)[last] - v({$bias}.ptat)[last]
let vbase[23] = v({$bias}.diode)[last]
let vce[24] = v({$bias}.gate1)[last] - v({$bias}.coll1)[last]
let vbase[24] = v({$core}.b_vcas)[last]
let vce[25] = v({$bias}.coll1)[last]
let vbase[25] = v({$bias}.base1)[last]
let vce[26] = v({$core}.b_vb1)[last] - v({$bias}.pulle1)[last]
let vbase[26] = v({$bias}.diode)[last]
let vce[27] = v({$bias}.gate2)[last] - v({$bias}.coll2)[last]
let vbase[27] = v({$core}.b_vcas)[last]
let vce[28] = v({$bias}.coll2)[last]
let vbase[28] = v({$bias}.base2)[last]
let vce[29] = v({$core}.b_vb2)[last] - v({$bias}.pulle2)[last]
let vbase[29] = v({$bias}.diode)[last]
set hbt_names = ( q1p1 q1p2 q1p3 q1p4 q1n1 q1n2 q1n3 q1n4 q2p q2n q3p1 q3p2 q3p3 q3p4 q3p5 q3n1 q3n2 q3n3 q3n4 q3n5 q4p q4n qa qb cascode1 ref1 pull1 cascode2 ref2 pull2 )

* collect drain, gate and source of every LV MOS, all in lna_bias
let vd = vector(8)
let vg = vector(8)
let vs = vector(8)
let vd[0] = v({$bias}.mirror)[last]
let vg[0] = v({$bias}.mirror)[last]
let vs[0] = v({$core}.b_vdd)[last]
let vd[1] = v({$bias}.diode)[last]
let vg[1] = v({$bias}.mirror)[last]
let vs[1] = v({$core}.b_vdd)[last]
let vd[2] = v({$bias}.extra)[last]
let vg[2] = v({$bias}.mirror)[last]
let vs[2] = v({$core}.b_vdd)[last]
let vd[3] = v({$bias}.sense)[last]
let vg[3] = v({$bias}.mirror)[last]
let vs[3] = v({$core}.b_vdd)[last]
let vd[4] = v({$bias}.gate1)[last]
let vg[4] = v({$bias}.mirror)[last]
let vs[4] = v({$core}.b_vdd)[last]
let vd[5] = v({$bias}.gate2)[last]
let vg[5] = v({$bias}.mirror)[last]
let vs[5] = v({$core}.b_vdd)[last]
let vd[6] = v({$core}.b_vdd)[last]
let vg[6] = v({$bias}.gate1)[last]
let vs[6] = v({$core}.b_vb1)[last]
let vd[7] = v({$core}.b_vdd)[last]
let vg[7] = v({$bias}.gate2)[last]
let vs[7] = v({$core}.b_vb2)[last]
set mos_names = ( mirror copy extra sense source1 source2 follow1 follow2 )

* report each device
let index = 0
foreach name $hbt_names
  let ce = vce[index]
  let be = vbase[index]
  echo "dc: hbt $name vce $&ce V, base $&be V"
  let index = index + 1
end
let stress = vector(8)
let index = 0
foreach name $mos_names
  let gs = abs(vg[index] - vs[index])
  let gd = abs(vg[index] - vd[index])
  let ds = abs(vd[index] - vs[index])
  let stress[index] = max(max(gs, gd), ds)
  echo "dc: lv mos $name vgs $&gs V, vgd $&gd V, vds $&ds V"
  let index = index + 1
end

* stage currents from the supply routes of each stage
let stage1 = l.xdut.xcore.xr1.lser_vdd1_1#branch
let stage2 = l.xdut.xcore.xr2.lser_vdd2_1#branch
let stage1_ma = stage1[last]*1e3
let stage2_ma = stage2[last]*1e3
let vb1_v = v({$core}.b_vb1)[last]
let vb2_v = v({$core}.b_vb2)[last]
let vcas_v = v({$core}.b_vcas)[last]
let vce_max_v = vecmax(vce)
let lv_stress_max_v = vecmax(stress)

* side currents from the collector coils, which carry the cascode currents to vdd
let stage1_p_ma = -l.xdut.xcore.xlc1p.lser#branch[last]*1e3
let stage1_n_ma = -l.xdut.xcore.xlc1n.lser#branch[last]*1e3
let stage2_p_ma = -l.xdut.xcore.xlc2p.lser#branch[last]*1e3
let stage2_n_ma = -l.xdut.xcore.xlc2n.lser#branch[last]*1e3
echo "dc: collector coils, stage 1 $&stage1_p_ma and $&stage1_n_ma mA, stage 2 $&stage2_p_ma and $&stage2_n_ma mA"

* current an emitter, stage 2 over stage 1
* Emitters a side, as in spice/lna_stage1.sp (Q1) and spice/lna_stage2.sp (Q3).
let q1_emitters = 4
let q3_emitters = 5
let density_ratio = ((stage2_p_ma + stage2_n_ma)/q3_emitters)/((stage1_p_ma + stage1_n_ma)/q1_emitters)

* print the figures only for a running core
if supply_ma > 5
  echo "vce_max_v = $&vce_max_v"
  echo "lv_stress_max_v = $&lv_stress_max_v"
  echo "supply_ma = $&supply_ma"
  echo "stage1_ma = $&stage1_ma"
  echo "stage2_ma = $&stage2_ma"
  echo "vb1_v = $&vb1_v"
  echo "vb2_v = $&vb2_v"
  echo "vcas_v = $&vcas_v"
  if (stage1_p_ma > 0.1) & (stage1_n_ma > 0.1) & (stage2_p_ma > 0.1) & (stage2_n_ma > 0.1)
    echo "stage1_side_ma = $&stage1_p_ma"
    echo "stage1_side_ma = $&stage1_n_ma"
    echo "density_ratio = $&density_ratio"
  else
    echo "dc: a stage side carries no current, no side figures"
  end
else
  echo "dc: the core did not start, no figures"
end
.endc
.end
