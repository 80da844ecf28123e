* farl_core: the drawn core, bandgap, error amplifier, mirrors and ladder
.include farl_bgcore.sp
.include farl_erramp.sp
.include farl_mirrors.sp
.include farl_ladder.sp

.subckt farl_core vdd vss pg pg_amp va v0ref w_p043 w_p039 w_p017 w_0 w_n097 w_n318 nd
Xbg vdd vss pg pcas va vb farl_bgcore
Xamp vdd vss va vb pg_amp pg pcas farl_erramp
Xmir vdd vss pg pcas w_p043 w_n318 v0ref nd farl_mirrors
Xlad w_p043 w_p039 w_p017 w_0 w_n097 w_n318 vss farl_ladder
.ends farl_core
