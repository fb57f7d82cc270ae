# Rousonic receive channel

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/rousonic.toml
CORNER ?= tt

BENCHES := ac noise thd idd lna_loop tgc_loop startup startup_slow echo offset psrr headroom noise_shares model seq_tb seq_flow

.PHONY: all build test signoff ci echo sizing clean $(addprefix sim-,$(BENCHES))

all: build

# sequencer elaborated from source (the echo bench compiles its own copy in its run folder)
build: build/rtl/tgc_seq.vvp build/gds/lna_in.gds build/gds/lna_core.gds build/gds/tgc.gds build/gds/buf.gds \
	build/gds/bias.gds build/gds/tr_switch.gds build/gds/rx_channel.gds build/lef/rx_channel.lef build/model/rx_channel.osdi

build/rtl/tgc_seq.vvp: rtl/tgc_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# the lna input network's layout, drawn by its gdstk script
build/gds/lna_in.gds: layout/lna_in.py layout/draw.py cells/lna_in.spice
	$(PYTHON) layout/lna_in.py

# the lna core's layout, drawn by its gdstk script
build/gds/lna_core.gds: layout/lna_core.py layout/draw.py cells/lna_core.spice
	$(PYTHON) layout/lna_core.py

# the tgc's layout, drawn by its gdstk script
build/gds/tgc.gds: layout/tgc.py layout/draw.py cells/tgc.spice
	$(PYTHON) layout/tgc.py

# the buffer's layout, drawn by its gdstk script
build/gds/buf.gds: layout/buf.py layout/draw.py cells/buf.spice
	$(PYTHON) layout/buf.py

# the bias block's layout, drawn by its gdstk script
build/gds/bias.gds: layout/bias.py layout/draw.py cells/bias.spice
	$(PYTHON) layout/bias.py

# the transmit/receive switch's layout, drawn by its gdstk script
build/gds/tr_switch.gds: layout/tr_switch.py layout/draw.py cells/tr_switch.spice
	$(PYTHON) layout/tr_switch.py

# the whole channel in one strip: the drawn leaves placed as subcells and joined by hand
LEAVES_GDS := build/gds/lna_in.gds build/gds/lna_core.gds build/gds/bias.gds build/gds/tgc.gds build/gds/buf.gds \
	build/gds/tr_switch.gds
build/gds/rx_channel.gds: layout/rx_channel.py layout/draw.py $(LEAVES_GDS)
	$(PYTHON) layout/rx_channel.py

# its LEF abstract, written by magic from the strip's GDS
build/lef/rx_channel.lef: build/gds/rx_channel.gds layout/lef.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/lef.tcl > build/lef.log 2>&1
	test -s $@

# the channel's verilog-a model
build/model/rx_channel.osdi: model/rx_channel.va
	mkdir -p build/model
	openvaf $< -o $@

# flat extractions of the strip and of each leaf, which tests/test_wiring.py holds
# benches/lib/wiring.spice to
LEAVES := lna_in lna_core tgc buf bias tr_switch
EXTRACTED := $(addprefix build/extracted/,$(addsuffix .spice,rx_channel $(LEAVES)))
build/extracted/rx_channel.spice: build/gds/rx_channel.gds cells/rx_channel.spice
	signoff extract signoff/rx_channel.toml rx_channel
$(addprefix build/extracted/,$(addsuffix .spice,$(LEAVES))): build/extracted/%.spice: build/gds/%.gds cells/%.spice
	signoff extract signoff/$*.toml $*

test: build $(EXTRACTED)
	$(PYTHON) -m pytest -q tests

# the main job: the echo through the whole channel at the typical corner
echo:
	signoff sim $(CONFIG) echo --corner $(CORNER)

$(addprefix sim-,$(BENCHES)): sim-%:
	signoff sim $(CONFIG) $* --corner $(CORNER)

# every configuration: the channel's, the longest, on six cores, and beside it the drawn blocks'
# one after another on two; each run's output is printed whole when it ends
SIGNOFF_NAMES := rousonic $(filter-out rousonic,$(basename $(notdir $(filter-out %.limits.toml,$(CONFIGS)))))
signoff:
	$(MAKE) -j 2 --output-sync=target $(addprefix signoff-,$(SIGNOFF_NAMES))

.PHONY: $(addprefix signoff-,$(SIGNOFF_NAMES))
$(addprefix signoff-,$(SIGNOFF_NAMES)): signoff-%:
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff run signoff/$*.toml -j $(if $(filter rousonic,$*),6,2)

ci: test signoff

# block and channel benches at the crossings of supply, temperature and passives (outside CI);
# mismatch samples only at tt, since the tables hold none at the crossings. The T/R benches run
# at every crossing of 1.62 and 1.98 V with 0 and 85 C for each process and its passives, in their
# own folders; the table script reads from each run's folder which crossings its bench was meant for
CROSSINGS := benches/block/crossings.toml
CROSSINGS_BENCHES := lna tgc buf bias ac noise thd lna_loop tgc_loop startup startup_slow headroom
CROSSINGS_CORNERS := ss_cold,ss_hot,ff_hot,ss_cold_rc_low,ss_hot_rc_low,ff_cold_rc_high,ff_hot_rc_high
CROSSINGS_TR_BENCHES := tr_switch tr_echo
CROSSINGS_TR_CORNERS := tt_cold,tt_hot,ss_cold,ss_hot,ff_cold,ff_hot,ss_cold_rc_low,ss_hot_rc_low,ff_cold_rc_high,ff_hot_rc_high
CROSSINGS_OUT ?= build/crossings
CROSSINGS_RUNS := $(addprefix $(CROSSINGS_OUT)/,tt supplies tr_tt tr_supplies)
JOBS ?= 2

.PHONY: crossings
crossings:
	-signoff sim $(CROSSINGS) $(CROSSINGS_BENCHES) --corner tt -j $(JOBS) --out $(CROSSINGS_OUT)/tt
	-signoff sim $(CROSSINGS) $(CROSSINGS_BENCHES) --corner $(CROSSINGS_CORNERS) --at vdd=1.62,1.98 --samples 0 -j $(JOBS) --out $(CROSSINGS_OUT)/supplies
	-signoff sim $(CROSSINGS) $(CROSSINGS_TR_BENCHES) --corner tt -j $(JOBS) --out $(CROSSINGS_OUT)/tr_tt
	-signoff sim $(CROSSINGS) $(CROSSINGS_TR_BENCHES) --corner $(CROSSINGS_TR_CORNERS) --at vdd=1.62,1.98 --samples 0 -j $(JOBS) --out $(CROSSINGS_OUT)/tr_supplies
	$(PYTHON) benches/block/crossings_table.py $(CROSSINGS_RUNS) --config $(CROSSINGS) --doc doc/crossings.md

# the datasheet and its curves from the last sign-off runs of the channel, of each drawn block and of
# the strip
DATASHEET_RUNS ?= build/signoff/rousonic build/signoff/lna_core build/signoff/tgc build/signoff/lna_in \
	build/signoff/buf build/signoff/bias build/signoff/rx_channel build/signoff/tr_switch

.PHONY: datasheet
datasheet:
	$(PYTHON) doc/img/datasheet.py $(DATASHEET_RUNS)

# the sequencer through the stock OpenROAD flow (sky130hd, slow and fast corners)
.PHONY: flow
flow:
	bash flow/run.sh build/flow

# long records on the model with parameters fitted at tt (outside CI): echoes from 1 to 5 mm
# with the sequencer, and the output spectrum at code 7; draws doc/img/model_*.png
RECORDS_OUT ?= build/records

.PHONY: records
records: build
	signoff sim $(CONFIG) model --corner tt --out $(RECORDS_OUT)/fit
	$(PYTHON) benches/model/records.py $(RECORDS_OUT)/fit/spec/model/tt/rx_channel_fit.spice $(RECORDS_OUT)
	$(PYTHON) doc/img/model_records.py $(RECORDS_OUT)

# gm/ID tables (committed; regenerate after a model change)
sizing:
	$(PYTHON) sizing/gmid.py

clean:
	rm -rf build
