CELLS := bias bootstrap_sw sha_ota sha_bank sha_dac ref_string comparator cmp_th sub_mux \
         resamp cal_sw erramp phase_drv
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
# one bench run a core
SIGNOFF_JOBS ?= $(shell nproc)

.PHONY: all netlists rtl test trim sine crossed phase_drv_sch sha_dac_sch clean

all: netlists rtl

netlists: $(CELLS:%=build/xschem/%.spice)

# xschem exits 1 with no netlist where HOME has no .xschem
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $<
	@test -s $@

RTL := rtl/adc_ctrl.sv rtl/adc_decode.sv rtl/adc_logic.sv

rtl: build/rtl/adc_cosim.vvp

# the transistor benches run the logic through d_cosim on Icarus
build/rtl/adc_cosim.vvp: $(RTL) benches/cosim/adc_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s adc_cosim $^

# every block bench once at the crossed corners, outside CI (doc/crossed_corners.rst)
CROSSED_CORNERS := ss_hot,ss_hv,ff_lv,ss_rc_low,ff_rc_high,sf,fs
BLOCK_BENCHES := bias_dc startup drv_tran loops_ac erramp_ac resamp_dc resamp_ac sha_stb sha_tran gain_tran subadc_tran

crossed: all
	signoff sim benches/crossed.toml $(BLOCK_BENCHES) --corner $(CROSSED_CORNERS) --samples 0 \
	  -j $(SIGNOFF_JOBS) --out build/crossed > build/crossed.log 2>&1; status=$$?; cat build/crossed.log; exit $$status

phase_drv_sch:
	$(PYTHON) tools/draw_phase_drv.py xschem/phase_drv.sch

sha_dac_sch:
	$(PYTHON) tools/draw_sha_dac.py xschem/sha_dac.sch

clean:
	rm -rf build

# scripts' own tests, then the sign-off on every configuration, then what stays open
test: all
	$(PYTHON) -m pytest -q tests
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  /usr/bin/time -f "$$config: %e s wall, %U s user and %S s system CPU of every bench run" \
	    signoff run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

trim:
	signoff sim signoff/adc.toml trim --corner $(or $(CORNER),tt)

sine: all
	signoff sim signoff/adc.toml conv_sine --corner tt
