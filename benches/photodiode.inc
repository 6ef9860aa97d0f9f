* photodiode junction, forward diode to its bias at VPD, series resistance and pad
cjunction pdj vpd {cjunction}
djunction pdj vpd photodiode
.model photodiode d is=1e-15 cjo=0
rseries pdj inp 10
cpad inp 0 0.1p
