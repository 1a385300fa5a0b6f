* Botbuf mode and trim decoder output levels over a code sequence

* Drive the supply
vdd vdd 0 {vdd}

* Drive the pins through 1 kohm with 5 ns edges, one code every 1.2 us
* Codes, mode1 mode0 trim6..trim0: 00 0000000, 01 1111111, 10 1010101, 11 0101010,
* 00 1100110, 10 0011001, 01 0000000, 11 1111111. Every output moves both ways.
vmode1 m1src 0 pwl(0 0 1.2u 0 1.205u 0 2.4u 0 2.405u {vdd} 3.6u {vdd} 3.605u {vdd}
+ 4.8u {vdd} 4.805u 0 6.0u 0 6.005u {vdd} 7.2u {vdd} 7.205u 0 8.4u 0 8.405u {vdd})
rmode1 m1src mode1 1k
vmode0 m0src 0 pwl(0 0 1.2u 0 1.205u {vdd} 2.4u {vdd} 2.405u 0 3.6u 0 3.605u {vdd}
+ 4.8u {vdd} 4.805u 0 6.0u 0 6.005u 0 7.2u 0 7.205u {vdd} 8.4u {vdd} 8.405u {vdd})
rmode0 m0src mode0 1k
vtrim6 t6src 0 pwl(0 0 1.2u 0 1.205u {vdd} 2.4u {vdd} 2.405u {vdd} 3.6u {vdd} 3.605u 0
+ 4.8u 0 4.805u {vdd} 6.0u {vdd} 6.005u 0 7.2u 0 7.205u 0 8.4u 0 8.405u {vdd})
rtrim6 t6src trim6 1k
vtrim5 t5src 0 pwl(0 0 1.2u 0 1.205u {vdd} 2.4u {vdd} 2.405u 0 3.6u 0 3.605u {vdd}
+ 4.8u {vdd} 4.805u {vdd} 6.0u {vdd} 6.005u 0 7.2u 0 7.205u 0 8.4u 0 8.405u {vdd})
rtrim5 t5src trim5 1k
vtrim4 t4src 0 pwl(0 0 1.2u 0 1.205u {vdd} 2.4u {vdd} 2.405u {vdd} 3.6u {vdd} 3.605u 0
+ 4.8u 0 4.805u 0 6.0u 0 6.005u {vdd} 7.2u {vdd} 7.205u 0 8.4u 0 8.405u {vdd})
rtrim4 t4src trim4 1k
vtrim3 t3src 0 pwl(0 0 1.2u 0 1.205u {vdd} 2.4u {vdd} 2.405u 0 3.6u 0 3.605u {vdd}
+ 4.8u {vdd} 4.805u 0 6.0u 0 6.005u {vdd} 7.2u {vdd} 7.205u 0 8.4u 0 8.405u {vdd})
rtrim3 t3src trim3 1k
vtrim2 t2src 0 pwl(0 0 1.2u 0 1.205u {vdd} 2.4u {vdd} 2.405u {vdd} 3.6u {vdd} 3.605u 0
+ 4.8u 0 4.805u {vdd} 6.0u {vdd} 6.005u 0 7.2u 0 7.205u 0 8.4u 0 8.405u {vdd})
rtrim2 t2src trim2 1k
vtrim1 t1src 0 pwl(0 0 1.2u 0 1.205u {vdd} 2.4u {vdd} 2.405u 0 3.6u 0 3.605u {vdd}
+ 4.8u {vdd} 4.805u {vdd} 6.0u {vdd} 6.005u 0 7.2u 0 7.205u 0 8.4u 0 8.405u {vdd})
rtrim1 t1src trim1 1k
vtrim0 t0src 0 pwl(0 0 1.2u 0 1.205u {vdd} 2.4u {vdd} 2.405u {vdd} 3.6u {vdd} 3.605u 0
+ 4.8u 0 4.805u 0 6.0u 0 6.005u {vdd} 7.2u {vdd} 7.205u 0 8.4u 0 8.405u {vdd})
rtrim0 t0src trim0 1k

* Decoder
xdut mode1 mode0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 quiet quiet_n pd pd_n sink source
+ dac5 dac4 dac3 dac2 dac1 dac0 dac5_n dac4_n dac3_n dac2_n dac1_n dac0_n vdd 0 botbuf_ctrl

* Load each output with its gates
* quiet and quiet_n switch M7b and the Cc2 bank (60 fF), pd and pd_n the pulls in three
* blocks (40 fF), sink and source the DAC's sign switches (30 fF), each DAC line one group's
* switches (20 fF).
xcquiet quiet 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcquiet_n quiet_n 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcpd pd 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcpd_n pd_n 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsink sink 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcsource source 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcdac5 dac5 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcdac4 dac4 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcdac3 dac3 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcdac2 dac2 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcdac1 dac1 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcdac0 dac0 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcdac5_n dac5_n 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcdac4_n dac4_n 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcdac3_n dac3_n 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcdac2_n dac2_n 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcdac1_n dac1_n 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcdac0_n dac0_n 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

.control
save v(vdd) v(quiet) v(quiet_n) v(pd) v(pd_n) v(sink) v(source) v(dac5) v(dac4) v(dac3) v(dac2)
+ v(dac1) v(dac0) v(dac5_n) v(dac4_n) v(dac3_n) v(dac2_n) v(dac1_n) v(dac0_n)
tran 1n 9.6u
let vsup = v(vdd)[0]

* Expected levels at each code
compose m1 values 0 0 1 1 0 1 0 1
compose m0 values 0 1 0 1 0 0 1 1
compose t6 values 0 1 1 0 1 0 0 1
compose t5 values 0 1 0 1 1 0 0 1
compose t4 values 0 1 1 0 0 1 0 1
compose t3 values 0 1 0 1 0 1 0 1
compose t2 values 0 1 1 0 1 0 0 1
compose t1 values 0 1 0 1 1 0 0 1
compose t0 values 0 1 1 0 0 1 0 1
let e_quiet = m0
let e_quiet_n = 1 - m0
let e_pd = m1*(1 - m0)
let e_pd_n = 1 - e_pd
let e_sink = 1 - t6
let e_source = t6
let e_dac5 = t5
let e_dac4 = t4
let e_dac3 = t3
let e_dac2 = t2
let e_dac1 = t1
let e_dac0 = t0
let e_dac5_n = 1 - t5
let e_dac4_n = 1 - t4
let e_dac3_n = 1 - t3
let e_dac2_n = 1 - t2
let e_dac1_n = 1 - t1
let e_dac0_n = 1 - t0

* Sample every output 1 us after each code change
* A failed measure keeps its old value, so each sample starts from a level far off any rail.
let worst = 0
foreach out quiet quiet_n pd pd_n sink source dac5 dac4 dac3 dac2 dac1 dac0 dac5_n dac4_n dac3_n dac2_n dac1_n dac0_n
  let expected = e_{$out}
  let worst_out = 0
  let k = 0
  while k < 8
    let at = 1.2e-6*k + 1e-6
    let sample = -10
    meas tran sample find v($out) at=$&at
    let error = 100*abs(sample - vsup*expected[k])/vsup
    if error > worst_out
      let worst_out = error
    end
    let k = k + 1
  end
  echo "{$out}_error_pct = $&worst_out"
  if worst_out > worst
    let worst = worst_out
  end
end
echo "worst_error_pct = $&worst"
.endc
.end
