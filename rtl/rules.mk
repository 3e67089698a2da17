CTRL_SOURCES := $(wildcard rtl/*.sv)
CTRL_BUILD := build/rtl
CTRL_SELFTEST := $(CTRL_BUILD)/selftest

.PHONY: rtl-lint reset-test reset-selftest rtl-sequence

# Lint in all three tools, warnings, latches and loops fail
rtl-lint:
	verilator --lint-only -Wall --top-module dll_ctrl $(CTRL_SOURCES)
	@mkdir -p $(CTRL_BUILD)
	iverilog -g2012 -Wall -o $(CTRL_BUILD)/dll_ctrl.vvp -s dll_ctrl $(CTRL_SOURCES) 2> $(CTRL_BUILD)/iverilog.log; \
	  status=$$?; cat $(CTRL_BUILD)/iverilog.log >&2; test $$status -eq 0 && test ! -s $(CTRL_BUILD)/iverilog.log
	yosys -q -e '.*' -p "read_slang $(CTRL_SOURCES); hierarchy -top dll_ctrl; synth -top dll_ctrl; \
	  check -assert; select -assert-none t:\$$_DLATCH* t:\$$_SR_* t:\$$dlatch t:\$$sr; \
	  tee -q -o $(CTRL_BUILD)/stat.txt stat"
	@grep -E '^ +[0-9]+ +(cells|wires)$$' $(CTRL_BUILD)/stat.txt

reset-test:
	@tests/reset/run.sh

# The testbench must find unknown outputs in both bad cases, and the script must
# fail on a missing source, an incomplete design or a missing result line
reset-selftest:
	@good=$$(tests/reset/run.sh -o $(CTRL_SELFTEST)/good) || exit 1; \
	echo "good logic: $$good"; \
	test "$$good" = "unknown_outputs = 0" || { echo "reset-selftest: FAIL, good logic not clean" >&2; exit 1; }
	@for case in register output; do \
	  bad=$$(tests/reset/run.sh -o $(CTRL_SELFTEST)/$$case tests/cases/reset_bad_$$case.sv) || exit 1; \
	  echo "reset_bad_$$case: $$bad"; \
	  test "$${bad#unknown_outputs = }" -gt 0 || { echo "reset-selftest: FAIL, reset_bad_$$case not found" >&2; exit 1; }; \
	done
	@if tests/reset/run.sh -o $(CTRL_SELFTEST)/missing tests/cases/reset_missing.sv > /dev/null 2>&1; then \
	  echo "reset-selftest: FAIL, missing source accepted" >&2; exit 1; fi
	@if tests/reset/run.sh -o $(CTRL_SELFTEST)/partial $(filter-out rtl/dll_seq.sv,$(CTRL_SOURCES)) > /dev/null 2>&1; then \
	  echo "reset-selftest: FAIL, logic without dll_seq.sv accepted" >&2; exit 1; fi
	@if tests/reset/run.sh -o $(CTRL_SELFTEST)/no_result tests/cases/reset_no_result.sv > /dev/null 2>&1; then \
	  echo "reset-selftest: FAIL, run without a result line accepted" >&2; exit 1; fi
	@echo "missing source, partial logic, no result line: script failed as required"
	@echo "reset-selftest: pass"

# Hand-driven search sequences
rtl-sequence:
	@mkdir -p $(CTRL_BUILD)/sequence
	iverilog -g2012 -Wall -o $(CTRL_BUILD)/sequence/sequence_tb.vvp tests/logic/sequence_tb.sv $(CTRL_SOURCES)
	vvp -n $(CTRL_BUILD)/sequence/sequence_tb.vvp > $(CTRL_BUILD)/sequence/sequence.log
	@grep -E ': pass|: FAIL|^# errors|^ERROR' $(CTRL_BUILD)/sequence/sequence.log
	@grep -qx '# errors: 0' $(CTRL_BUILD)/sequence/sequence.log
