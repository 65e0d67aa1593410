* channel one octave down, alone, for the benches of its own figures

.subckt abc_channel_b vdd vss mic iref ienv code0 code1 code2 code3 code4 code5 half tone strobe cal_en hold cmp trim0 trim1 trim2 trim3 trim4 trim5
xbias vdd vss iref ib_input ib_dac ib_filter ib_envelope abc_bias dac_units=2
xinput vdd vss mic vin ib_input tone cal_en abc_input
xdac vdd vss ib_dac code0 code1 code2 code3 code4 code5 half idac abc_dac
xfilter vdd vss vin idac ib_filter band_a band_b abc_filter
xenvelope vdd vss band_a ib_envelope hold mean ienv abc_envelope mean_caps=2
xcomparator vdd vss band_b mean strobe cal_en trim0 trim1 trim2 trim3 trim4 trim5 cmp abc_comparator
cwband_a band_a vss 20f
cwband_b band_b vss 40f
cwmean mean vss 40f
.ends abc_channel_b
