IVERILOG ?= iverilog
VVP      ?= vvp

MODEL_PARAMS ?= tests/cases/model/params_tt.txt
MODEL_BUILD  := build/model
SLIP_BUILD   := build/slips
MODEL_SOURCES := rtl/mica_seq.sv model/mica_lift_model.sv

.PHONY: model-tb logic-tb logic-slips

# step law, start-up, ripple and tail figures, with csv files in build/model
model-tb: $(MODEL_BUILD)/mica_model_tb.vvp
	$(VVP) -n $< +params=$(MODEL_PARAMS) +out=$(MODEL_BUILD)

# self-checking sequencer bench around the model with its reset test
logic-tb: $(MODEL_BUILD)/mica_lift_tb.vvp
	$(VVP) -n $< +params=$(MODEL_PARAMS) > $(MODEL_BUILD)/mica_lift_tb.log; cat $(MODEL_BUILD)/mica_lift_tb.log
	grep -qx 'failures = 0' $(MODEL_BUILD)/mica_lift_tb.log
	grep -qx 'unknown_after_reset = 0' $(MODEL_BUILD)/mica_lift_tb.log

$(MODEL_BUILD)/%.vvp: tb/%.sv $(MODEL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ -s $* $(MODEL_SOURCES) $<

# The planted slips go into copies of the sequencer, and each run must report failures.
$(SLIP_BUILD)/mica_seq_release_early.sv: rtl/mica_seq.sv
	@mkdir -p $(@D)
	sed 's/count + 1 == RELEASE_COUNT/count + 2 == RELEASE_COUNT/' $< > $@

$(SLIP_BUILD)/mica_seq_code_open.sv: rtl/mica_seq.sv
	@mkdir -p $(@D)
	sed 's/^\( *\)count <= count + 1.b1;/&\n\1code_q <= code;/' $< > $@

$(SLIP_BUILD)/mica_lift_tb_%.vvp: $(SLIP_BUILD)/mica_seq_%.sv model/mica_lift_model.sv tb/mica_lift_tb.sv
	$(IVERILOG) -g2012 -Wall -o $@ -s mica_lift_tb $^

logic-slips: $(SLIP_BUILD)/mica_lift_tb_release_early.vvp $(SLIP_BUILD)/mica_lift_tb_code_open.vvp
	@for slip in release_early code_open; do \
		$(VVP) -n $(SLIP_BUILD)/mica_lift_tb_$$slip.vvp +params=$(MODEL_PARAMS) > $(SLIP_BUILD)/$$slip.log; \
		if ! grep -q '^failures = [1-9]' $(SLIP_BUILD)/$$slip.log; then \
			echo "slip $$slip was not caught"; exit 1; \
		fi; \
		echo "slip $$slip:"; \
		grep '^FAIL' $(SLIP_BUILD)/$$slip.log; \
	done
