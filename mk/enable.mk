# Forward enable of the lines

TESTS += test-enable

.PHONY: test-enable

$(BUILD)/enable_tb.vvp: rtl/codemap.sv rtl/bbctl.sv tb/enable_tb.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) $(LOGIC_FLAGS) -s enable_tb -o $@ $^

# The testbench fails by $fatal and must also end on "0 failed"
test-enable: $(BUILD)/enable_tb.vvp
	@echo "test-enable: enable_tb"
	@$(VVP) -n $< > $(BUILD)/enable_tb.log 2>&1; status=$$?; cat $(BUILD)/enable_tb.log; \
	if [ $$status -ne 0 ] || ! tail -n 1 $(BUILD)/enable_tb.log | grep -q '^[0-9]* passed, 0 failed$$'; then \
	  echo "test-enable: enable_tb FAILED"; exit 1; \
	fi
