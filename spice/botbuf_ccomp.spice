* Botbuf compensation bank

.subckt botbuf_ccomp vdd vss o1 out quiet quiet_n

* Zero resistor
* 1.7 kohm at tt is about (1 + CL/Cc1)/gm6, so the zero lands on the output pole in
* fast mode. In quiet mode the zero falls to about 10 MHz, above the 3 MHz crossover.
xrz o1 rz vss sky130_fd_pr__res_high_po w=1 l=4

* Fast capacitor, Cc1 = 3 pF
* 1 pF units (500 um2) so both capacitors are drawn from one cell. The met3 bottom
* plate (c1) faces out, the low-impedance node.
xc1a rz out sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1b rz out sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc1c rz out sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* Quiet capacitor, Cc2 = 6 pF
xc2a plate out sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2b plate out sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2c plate out sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2d plate out sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2e plate out sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xc2f plate out sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* Plate to rz in quiet mode
* rz sits near 0.55 V, where the NMOS carries. Under 250 ohm at every corner, small
* beside Rz.
xnq rz quiet plate vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpq rz quiet_n plate vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Plate to out in fast mode
* Only holds the plate at out, so no signal current flows. Up to 2.2 kohm at out = 1.1 V.
xnf out quiet_n plate vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpf out quiet plate vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends botbuf_ccomp
