* noise bench, 100-ohm differential source
.include spice/seriesmatchlna.sp

* supply through its bond wire
vsup sup 0 {vdd}
lsup sup supl 0.5n
rsup supl vdd 0.5

* differential source, split by two ideal halves into noiseless 50-ohm resistors
vin src 0 dc 0 ac 1
esp sp 0 src 0 0.5
esn sn 0 src 0 -0.5
rsp sp inp 50 noisy=0
rsn sn inn 50 noisy=0

* amplifier, trim code 00, noiseless 50-ohm loads
xdut inp inn outp outn vdd 0 0 0 seriesmatchlna
rlp outp 0 50 noisy=0
rln outn 0 50 noisy=0

.control
set num_threads=1
* sweep 40 to 80 GHz in 1 GHz steps, so point 20 is 60 GHz
noise v(outp,outn) vin lin 41 40e9 80e9
setplot noise1
let sin2 = inoise_spectrum^2
let f = 1 + sin2/(4*1.380649e-23*290*100)
let nf_curve = 10*log10(f)
let nf = nf_curve[20]
let f60 = frequency[20]
echo "noise figure taken at $&f60 Hz"
if nf > 0
  echo "nf_60g_db = $&nf"
end
let sout = onoise_spectrum[20]
echo "output noise density in V/rtHz: $&sout"

* keep the curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata nf.txt nf_curve
echo "noise curve written to nf.txt"
.endc
.end
