CONFIG := signoff/ganlux.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: bench test measure-tests signoff layout layout-png crossings carriers plots agc-parameters agc-model agc-loop

bench: layout
	signoff sim $(CONFIG) ac --corner $(CORNER)

test: measure-tests layout signoff

measure-tests:
	tclsh tests/all.tcl

# every configuration runs even when an earlier one fails
signoff: layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# Magic reports an error in its script and still exits with 0, so the build
# starts from no GDS and fails on any error in the log.
layout:
	mkdir -p build/layout
	rm -f build/layout/core.gds build/layout/core.extblock
	$(MAGIC) layout/core.tcl < /dev/null > build/layout/magic.log 2>&1
	! grep -i -e '^error' -e 'wrong # args' build/layout/magic.log
	$(PYTHON_EXE) layout/extblock.py build/layout/core.gds build/layout/core.extblock

layout-png: layout
	$(PYTHON_EXE) layout/core_png.py build/layout/core.gds doc/core_layout.png

crossings: layout
	tclsh tcl/crossings.tcl

plots: layout
	command -v gnuplot >/dev/null || { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y gnuplot-nox; }
	tclsh tcl/plots.tcl $(PLOTS)

# the record takes the parameters of a model bench run at tt on the same tree
carriers: layout
	command -v gnuplot >/dev/null || { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y gnuplot-nox; }
	signoff sim $(CONFIG) model --corner tt --out build/carriers/model
	tclsh tcl/carriers.tcl build/carriers/model/spec/model/tt

# The model's AGC parameters come from the held-point and detector benches at tt,
# and model/agc_parameters.sv is committed with them.
agc-parameters: layout
	signoff sim -j 1 $(CONFIG) agc_hold agc_detector --corner tt --samples 0 --out build/agc_parameters
	tclsh tcl/model_agc_fit.tcl build/agc_parameters/spec/agc_hold/tt build/agc_parameters/spec/agc_detector/tt

# the record takes the parameters of a model bench run at tt on the same tree
agc-model: layout
	signoff sim $(CONFIG) model --corner tt --out build/agc_model/model
	tclsh tcl/agc_model.tcl build/agc_model/model/spec/model/tt

# open-loop held points and the closed loop at tt, runs under build/agc_loop
agc-loop: layout
	tclsh tcl/agc_loop.tcl
