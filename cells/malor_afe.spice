.include malor_tia_pair.spice
.include malor_buffer.spice
.include malor_offset_loop.spice
.include malor_bias.spice
.include malor_range_detect.spice

.subckt malor_afe iin outp outn rng iref vdd vss vpd ctl up down sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sr1 sr2 sr3 sr4 sr5 sr6 sr7 sr8
xtia iin idum om or rng vbc vbp vdd vss vpd sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sr1 sr2 sr3 sr4 sr5 sr6 sr7 sr8 malor_tia_pair
xbuf om or outp outn vbs vdd vss malor_buffer
xofs outp outn iin idum rng vbo vdd vss ctl malor_offset_loop
xbias iref vbp vbc vbs vbo vdd vss malor_bias
xdet ctl rng vbo up down vdd vss malor_range_detect

* ESTIMATED WIRING
* Block-to-block routes at about 0.1 fF/um until the blocks are drawn
cw_om om vss 8f
cw_or or vss 8f
cw_outp outp vss 10f
cw_outn outn vss 10f
cw_iin iin vss 6f
cw_idum idum vss 6f
cw_ctl ctl vss 4f
cw_up up vss 5f
cw_down down vss 5f
.ends malor_afe
