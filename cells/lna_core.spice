* LNA core: amplifier, bias, trim DAC and test mux, drawn by layout/lna_core.tcl.
* Coil terminals are pins, and so is g2. start and ngate are nets of this level, labelled at
* the drawn core's top edge, so benches can probe them on the extracted core. vbn_hb feeds the
* high-band amplifier, which sits outside the core.
.subckt lna_core vdd vss en trim0 trim1 trim2 trim3 atest_en atest band rfin rfout
+ lg_a g1 src d1 x lc_b d2 g2 ld1_b ld2_a vbn_hb
xamp vdd vss vbn_lb rfin rfout lg_a g1 src d1 x lc_b d2 g2 ld1_b ld2_a band_n lna_amp
xbias vdd vss en band vbp vbn vbn_lb vbn_hb start ngate band_n lna_bias
xdac vdd vss vbp trim0 trim1 trim2 trim3 vbn lna_dac
xmux vdd vss atest_en vbn atest lna_mux
.ends lna_core
