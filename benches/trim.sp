* trim bench, one trim code: supply current, four-port sp and noise
.include spice/seriesmatchlna.sp

* supply through its bond wire
vsup sup 0 {vdd}
lsup sup supl 0.5n
rsup supl vdd 0.5

* trim pins from the code, trim1 the high bit
vtrim0 trim0 0 {vdd*(code - 2*floor(code/2))}
vtrim1 trim1 0 {vdd*floor(code/2)}

* amplifier under test
xdut inp inn outp outn vdd 0 trim0 trim1 seriesmatchlna

* ports 1 inp, 2 inn, 3 outp, 4 outn
v1 inp 0 dc 0 ac 1 portnum 1 z0 50
v2 inn 0 dc 0 ac 1 portnum 2 z0 50
v3 outp 0 dc 0 ac 1 portnum 3 z0 50
v4 outn 0 dc 0 ac 1 portnum 4 z0 50

* noise copy, differential source split into noiseless 50-ohm halves
vnoise src 0 dc 0 ac 1
esp sp 0 src 0 0.5
esn sn 0 src 0 -0.5
rsp sp ninp 50 noisy=0
rsn sn ninn 50 noisy=0
vnsup nsup 0 {vdd}
lnsup nsup nsupl 0.5n
rnsup nsupl nvdd 0.5
vntrim0 ntrim0 0 {vdd*(code - 2*floor(code/2))}
vntrim1 ntrim1 0 {vdd*floor(code/2)}
xnoise ninp ninn noutp noutn nvdd 0 ntrim0 ntrim1 seriesmatchlna
rlp noutp 0 50 noisy=0
rln noutn 0 50 noisy=0

.control
set num_threads=1

* read the supply current of the amplifier under test
op
let supply_ma = -i(vsup)*1000
echo "supply_ma = $&supply_ma"

* sweep the four ports
sp lin 437 1e9 110e9
set wr_singlescale
set wr_vecnames
wrdata sparams.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
echo "sp sweep written to sparams.txt"

* noise figure at 60 GHz of the copy
noise v(noutp,noutn) vnoise lin 3 59e9 61e9
setplot noise1
let sin2 = inoise_spectrum[1]^2
let f = 1 + sin2/(4*1.380649e-23*290*100)
let nf = 10*log10(f)
if nf > 0
  echo "nf_60g_db = $&nf"
end
.endc
.end
