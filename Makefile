CONFIG := signoff/ganlux.toml
CORNER ?= tt
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: bench test measure-tests signoff layout layout-png

bench:
	signoff sim $(CONFIG) ac --corner $(CORNER)

test: measure-tests signoff

measure-tests:
	tclsh tests/all.tcl

signoff:
	signoff run $(CONFIG)

layout:
	mkdir -p build/layout
	$(MAGIC) layout/core.tcl > build/layout/magic.log 2>&1
	$(PYTHON_EXE) layout/extblock.py build/layout/core.gds build/layout/core.extblock

layout-png: layout
	$(PYTHON_EXE) layout/core_png.py build/layout/core.gds doc/core_layout.png
