* Botbuf buffer

* The amplifier and the divider join by abutment, so the top level has no wiring of its own
.subckt botbuf vdd vss inp out mode1 mode0 trim6 trim5 trim4 trim3 trim2 trim1 trim0
xamp vdd vss inp inn tap out mode1 mode0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 botbuf_amp
xfb out inn tap vss botbuf_fb
.ends botbuf
