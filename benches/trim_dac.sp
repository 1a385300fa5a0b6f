Botbuf trim DAC full-scale current

* Supply ramp, 0 V to vdd in 10 us, through 1 ohm
vdd vsupply 0 pwl(0 0 10u {vdd})
rsupply vsupply vdd 1

* Bias reference with its power-down released
vpd pdsrc 0 0
rpd pdsrc pd 1k
rpd_n vdd pd_n 1k
xbias vdd 0 vbp pd pd_n nr ng sn botbuf_bias

* Code +63 (sink) until 60 us, then -63 (source), each pin through 1 kohm with 10 ns edges
* Every magnitude bit stays set, so only the sign pins move.
bsign sign 0 v=v(vdd)*(time > 60u ? min((time - 60u)/10n, 1) : 0)
rsink_pin sinksrc sink 1k
bsink sinksrc 0 v=v(vdd) - v(sign)
rsource_pin sign source 1k
rdac5 vdd dac5 1k
rdac4 vdd dac4 1k
rdac3 vdd dac3 1k
rdac2 vdd dac2 1k
rdac1 vdd dac1 1k
rdac0 vdd dac0 1k
rdac5_n dac5_n 0 1k
rdac4_n dac4_n 0 1k
rdac3_n dac3_n 0 1k
rdac2_n dac2_n 0 1k
rdac1_n dac1_n 0 1k
rdac0_n dac0_n 0 1k
xdac vdd 0 vbp tap sink source dac5 dac4 dac3 dac2 dac1 dac0
+ dac5_n dac4_n dac3_n dac2_n dac1_n dac0_n pd pd_n botbuf_trim

* Next stage as the DAC sees it: the divider's 2.5 kohm to 0.85 V
vtap tapsrc 0 0.85
rtap tapsrc tap 2.5k

.control
save v(tap) v(vbp) v(xdac.pg)
tran 20n 100u uic

* Current into tap from the divider, positive when sinking
meas tran sink_v avg v(tap) from=50u to=60u
meas tran source_v avg v(tap) from=90u to=100u
let sink = (0.85 - sink_v)/2.5k*1e6
let source = (source_v - 0.85)/2.5k*1e6
let full = (sink + source - abs(sink - source))/2
echo "sink_ua = $&sink"
echo "source_ua = $&source"
echo "full_scale_ua = $&full"
.endc
.end
