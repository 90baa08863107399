* bias_block bench, lna_bias on the DC loads of both stages
.option method=gear

* supply ramp, then the operating point from the transient
vsup vdd 0 pwl(0 0 1u {vdd})

* bias block, trim code 00, each sense pin at its stage end
xbias vdd 0 0 0 vcas vb1 vb1 vb2 vb2 lna_bias

* stage 1, each side Rb1 into four Nx=1 instances over the Le line
vstage1 vdd tank1 0
xrb1p vb1 b1p 0 rppd w=0.5u l=3.6u
xrb1n vb1 b1n 0 rppd w=0.5u l=3.6u
xq1p1 x1p b1p e1p 0 npn13G2 Nx=1
xq1p2 x1p b1p e1p 0 npn13G2 Nx=1
xq1p3 x1p b1p e1p 0 npn13G2 Nx=1
xq1p4 x1p b1p e1p 0 npn13G2 Nx=1
xq1n1 x1n b1n e1n 0 npn13G2 Nx=1
xq1n2 x1n b1n e1n 0 npn13G2 Nx=1
xq1n3 x1n b1n e1n 0 npn13G2 Nx=1
xq1n4 x1n b1n e1n 0 npn13G2 Nx=1
rlep e1p 0 0.19
rlen e1n 0 0.19
xrcas1 vcas casb1 0 rppd w=2u l=1.5u
xq2p tank1 casb1 x1p 0 npn13G2 Nx=9
xq2n tank1 casb1 x1n 0 npn13G2 Nx=9

* stage 2, each side Rb2 into five Nx=1 instances on vss
vstage2 vdd tank2 0
xrb2p vb2 b3p 0 rppd w=1u l=1.9u
xrb2n vb2 b3n 0 rppd w=1u l=1.9u
xq3p1 x3p b3p 0 0 npn13G2 Nx=1
xq3p2 x3p b3p 0 0 npn13G2 Nx=1
xq3p3 x3p b3p 0 0 npn13G2 Nx=1
xq3p4 x3p b3p 0 0 npn13G2 Nx=1
xq3p5 x3p b3p 0 0 npn13G2 Nx=1
xq3n1 x3n b3n 0 0 npn13G2 Nx=1
xq3n2 x3n b3n 0 0 npn13G2 Nx=1
xq3n3 x3n b3n 0 0 npn13G2 Nx=1
xq3n4 x3n b3n 0 0 npn13G2 Nx=1
xq3n5 x3n b3n 0 0 npn13G2 Nx=1
xrcas2 vcas casb2 0 rppd w=2u l=1.5u
xq4p tank2 casb2 x3p 0 npn13G2 Nx=10
xq4n tank2 casb2 x3n 0 npn13G2 Nx=10

.control
save i(vsup) i(vstage1) i(vstage2) v(vcas) v(vdd)
tran 10n 8u
let last = length(time) - 1
let supply_ma = -i(vsup)[last]*1e3
let stage1_ma = i(vstage1)[last]*1e3
let stage2_ma = i(vstage2)[last]*1e3
let vcas_ratio = v(vcas)[last]/v(vdd)[last]
echo "bias_block: supply $&supply_ma mA, stage 2 $&stage2_ma mA, vcas over vdd $&vcas_ratio"

* print the figure only for a running core
if supply_ma > 5
  echo "stage1_ma = $&stage1_ma"
else
  echo "bias_block: the core did not start, no figure"
end
.endc
.end
