whole circuit of the small configuration
.include tests/cases/electrical_top.spice
.include $PDK_ROOT/models.lib
vsupply vdd 0 {vdd}
xdut inp out vdd 0 top
.control
* xnothing a b unused
.endc
.end
