* photodiode junction, forward diode to its bias at VDD, series resistance and pad
cjunction pdj vdd {cjunction}
djunction pdj vdd photodiode
.model photodiode d is=1e-15 cjo=0
rseries pdj inp 10
cpad inp 0 0.1p
