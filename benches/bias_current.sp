Botbuf bias unit current under the OTA gate load

* Supply ramp, 0 V to vdd in 10 us, through 1 ohm
vdd vsupply 0 pwl(0 0 10u {vdd})
rsupply vsupply vdd 1

* Power-down released, pd from 0 V and pd_n from the supply through 1 kohm each
vpd pdsrc 0 0
rpd pdsrc pd 1k
rpd_n vdd pd_n 1k

xdut vdd 0 vbp pd pd_n nr ng sn botbuf_bias

* OTA gate load on vbp, 25 of the 26 units of M5, M7a and M7b
xload dload vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=25 ad=30.16 as=30.16 pd=215.54 ps=215.54
vload dload 0 0.9

* Copied unit, drain held at 0.9 V as the output stage holds it
xcopy dcopy vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vcopy dcopy 0 0.9

.control
save v(vbp) i(vcopy)

* Start from 0 V everywhere, so the start-up circuit is exercised too
tran 20n 60u uic

meas tran copy_a avg i(vcopy) from=50u to=60u
meas tran vbp_v avg v(vbp) from=50u to=60u
let unit = 1e6*copy_a
echo "unit_current_ua = $&unit"
echo "vbp_v = $&vbp_v"
.endc
.end
