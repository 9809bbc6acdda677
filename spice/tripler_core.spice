* riser-tripler drawn core: generator, cascode, oscillator with trim, bias

.subckt tripler_core inp inn cp cn gp gn xp xn tp tn vb_buf ibias en trim1 trim0 vdd vss
xhg inp inn cp cn gp gn xp xn vb_hg vss tripler_hg
xcascode xp xn tp tn vdd vss tripler_cascode
xosc tp tn vb_osc trim1 trim0 vss tripler_osc
xbias ibias en vb_hg vb_osc vb_buf vdd vss tripler_bias
.ends tripler_core
