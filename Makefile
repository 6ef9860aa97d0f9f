CONFIG := signoff/ganlux.toml
CORNER ?= tt

.PHONY: bench test measure-tests signoff crossings

bench:
	signoff sim $(CONFIG) ac --corner $(CORNER)

test: measure-tests signoff

measure-tests:
	tclsh tests/all.tcl

signoff:
	signoff run $(CONFIG)

crossings:
	tclsh tcl/crossings.tcl
