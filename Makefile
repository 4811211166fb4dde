# Aparx receive front end
#   make          the receiver on the 32-bit pattern at the typical corner
#   make rtl      the decoder's vvp for d_cosim, build/decoder.vvp
#   make test     measurement tests, then signoff run on every configuration in signoff/
#   make records  the recorded runs of the design review (doc/design_review.rst)
#   make cpu      iterations and CPU seconds per simulated microsecond of the last sign-off run

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ss_hot ff_cold

.PHONY: all rtl sim patterns test unit signoff cpu records stress kick thresholds steps sensitivity neighbour cm-span divider-vgs power-seq decoder-delay crossed crossed-stress clean

all: sim

# every receiver deck runs the decoder from this file (benches/decoder_rtl.inc)
RTL := rtl/decoder.sv rtl/decoder_cosim.sv

rtl: build/decoder.vvp

build/decoder.vvp: $(RTL)
	@mkdir -p build
	iverilog -g2012 -Wall -s decoder_cosim -o $@ $(RTL)

sim: rtl
	$(SIGNOFF) sim signoff/aparx.toml prbs --corner tt --samples 0

patterns:
	tclsh scripts/gen_pattern.tcl benches/patterns

test: rtl unit signoff

unit:
	tclsh tests/run.tcl

signoff: rtl
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

cpu:
	tclsh scripts/cpu_account.tcl build/signoff/aparx/spec faults=build/signoff/aparx/faults

records: stress kick thresholds steps sensitivity neighbour cm-span divider-vgs power-seq decoder-delay crossed crossed-stress

# R1: 21 alternating bits then two zeros at ratio 4.9, every corner
stress: rtl
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim records/records.toml stress --corner $$corner --samples 0 || exit 1; \
	done

# F13: follower common mode at each decision, tap dip and tap recovery, every corner
kick: rtl
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim records/records.toml kick --corner $$corner --samples 0 --out build/kick/$$corner || exit 1; \
	done

# R3: code-8 thresholds at every corner
thresholds:
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim signoff/aparx.toml threshold --corner $$corner --samples 0 || exit 1; \
	done

# R3 and F2: thresholds at codes 0, 8, 10 and 15 at every corner, beside the neighbour
steps:
	$(SIGNOFF) sim records/latch.toml neighbour_both --corner tt,ss_cold,ss_hot,ff_cold --samples 0 \
	  --at code=0,8,10,15 --out build/steps

# F3: each latch alone on the followers and beside its neighbour at codes 0, 8 and 15, ss_cold
neighbour:
	for deck in neighbour_both neighbour_pos neighbour_neg; do \
	  $(SIGNOFF) sim records/latch.toml $$deck --corner ss_cold --samples 0 --at code=0,8,15 \
	    --out build/neighbour/$$deck || exit 1; \
	done

# R7: code-8 thresholds at both ends of the tone's common-mode span, ss_cold and ff_cold
cm-span:
	$(SIGNOFF) sim records/latch.toml threshold_cm --corner ss_cold,ff_cold --samples 0 \
	  --at tapcm=-0.101,0.101 --out build/cm-span

# F1: threshold shift for a 10 mV gate offset on one device at a time, ss_cold
SENSITIVITY := build/sensitivity
sensitivity:
	@mkdir -p $(SENSITIVITY)
	tclsh scripts/offset_cells.tcl cells/latch.spice latch latch_offset $(SENSITIVITY)/latch_offset.spice \
	  XM1 XM3 XM5 XP1 XP3 XPE XMT XMD1 XU3 XC3 XUH XSNP
	tclsh scripts/offset_cells.tcl cells/buffer.spice buffer buffer_offset $(SENSITIVITY)/buffer_offset.spice XMP1
	tclsh scripts/offset_cells.tcl cells/bias.spice bias bias_offset $(SENSITIVITY)/bias_offset.spice \
	  XMRI XMRT XMPD XMPU1 XMUM1
	$(SIGNOFF) sim records/latch.toml sensitivity --corner ss_cold --samples 0 --out build/sensitivity/runs

# R4: largest switch gate-source voltage at ff_cold
divider-vgs:
	$(SIGNOFF) sim records/divider.toml divider_vgs --corner ff_cold

# R5: power sequencing, largest voltage across an lv device
power-seq:
	for corner in tt ff_cold; do \
	  $(SIGNOFF) sim records/bias.toml power_seq --corner $$corner || exit 1; \
	done

# STROBE to RXD delay of the decoder cell at tt
decoder-delay: rtl
	$(SIGNOFF) sim records/decoder.toml decoder_delay --corner tt

# Block benches at the crossed corners of the specification's ranges
CROSSED := ff_hot_low,ff_cold_rcwcs,ss_cold_rcbcs,ss_hot_rcbcs,ss_cold_high,sf_typ,fs_typ,sf_hot_low,fs_hot_low
crossed:
	for bench in divider_tb divider_vgs bias_tb latch_tb clockgen_tb; do \
	  $(SIGNOFF) sim records/crossed.toml $$bench --corner $(CROSSED) --out build/crossed/$$bench || exit 1; \
	done
	$(SIGNOFF) sim records/crossed.toml threshold --corner $(CROSSED) --samples 0 --out build/crossed/threshold

# R1 baseline stress at the skewed corners, hot at low supply
crossed-stress: rtl
	for corner in sf_hot_low fs_hot_low; do \
	  $(SIGNOFF) sim records/crossed.toml stress --corner $$corner --samples 0 --out build/crossed/stress/$$corner || exit 1; \
	done

clean:
	rm -rf build spec
