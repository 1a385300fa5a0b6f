* Botbuf feedback divider

.subckt botbuf_fb out inn tap vss

* Rf, out to inn
* The trim DAC feeds tap, one unit below out. With out held by the loop, a current there
* moves inn by 2.5 kohm times the current, a quarter of the divider's own 10 kohm.
* Eight equal 5 kohm units (A for Rf, B for Rg) let the layout interleave the halves.
* At w = 2 um a unit has 162.3 ohm/um of body and 160 ohm of head at 27 C, so
* l = 29.565 um makes 5.00 kohm. The 118 um2 of body per unit keeps the ratio's
* mismatch near 0.5 mV at the input. The body terminal is the substrate under the
* field oxide, so it goes to vss.
xra1 out tap vss sky130_fd_pr__res_high_po w=2 l=29.565
xra2 tap ra2 vss sky130_fd_pr__res_high_po w=2 l=29.565
xra3 ra2 ra3 vss sky130_fd_pr__res_high_po w=2 l=29.565
xra4 ra3 inn vss sky130_fd_pr__res_high_po w=2 l=29.565

* Rg, inn to vss
xrb1 inn rb1 vss sky130_fd_pr__res_high_po w=2 l=29.565
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=2 l=29.565
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po w=2 l=29.565
xrb4 rb3 vss vss sky130_fd_pr__res_high_po w=2 l=29.565

* Lead capacitor across Rf
* 0.59 pF at nominal (the kit adds 0.15 um to each side). The input pair and its gate
* wiring load inn with about 0.38 pF, so the feedback factor rises above 0.5 at high
* frequency and leads near crossover instead of lagging. First sized at 0.50 pF against
* the pair alone; on the extracted macro that left the step's late ringing at the 0.1%
* band, so the settling time at tt sat at 134 ns instead of 104 ns. The met3 bottom
* plate (c1) faces out, the driven node.
xcf inn out sky130_fd_pr__cap_mim_m3_1 w=17 l=17
.ends botbuf_fb
