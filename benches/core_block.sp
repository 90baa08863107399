* core_block bench, lna_core with its coils and 50-ohm ports
.option method=gear
.include spice/coil.sp

* supply ramp, then the operating point from the transient
vsup vdd 0 pwl(0 0 1u {vdd})

* core, trim code 00
xcore inp inn outp outn vdd 0 0 0 lbp_a lbp_b lbn_a lbn_b lc1p_a lc1p_b lc1n_a lc2p_a lc2p_b lc2n_a lna_core

* coils at the core edge, values as in the top netlist
xlbp lbp_a lbp_b 0 coil l=140p
xlbn lbn_a lbn_b 0 coil l=140p
xlc1p lc1p_a lc1p_b 0 coil l=16p
xlc1n lc1n_a lc1p_b 0 coil l=16p
xlc2p lc2p_a lc2p_b 0 coil l=50p
xlc2n lc2n_a lc2p_b 0 coil l=50p

* 50-ohm ports
rinp inp 0 50
rinn inn 0 50
routp outp 0 50
routn outn 0 50

.control
save i(vsup) v(vdd)
tran 10n 8u
let last = length(time) - 1
let supply_ma = -i(vsup)[last]*1e3
echo "core_block: supply current $&supply_ma mA"

* print the figure only for a running core
if supply_ma > 1
  echo "core_current_ma = $&supply_ma"
else
  echo "core_block: the core did not start, no figure"
end
.endc
.end
