gain stage alone
vsupply vdd 0 {vdd}
xstage inp out vdd 0 gain
.end
