# alnflash logic targets

RTL_SOURCES := rtl/alnflash_engine.sv rtl/alnflash_encoder.sv rtl/alnflash_logic.sv
RTL_TEST_DIR := $(BUILD)/rtl-test
COSIM_DIR := $(BUILD)/cosim
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen

.PHONY: rtl-test rtl-synth cosim

# run the testbench in three configurations
# The first covers every case, the second the fallback of two cycles a step, the third
# the full power-up wait of 131072 cycles.
rtl-test: $(RTL_SOURCES) tests/rtl/alnflash_logic_tb.sv
	@mkdir -p $(RTL_TEST_DIR)
	iverilog -g2012 -s alnflash_logic_tb -o $(RTL_TEST_DIR)/main $^
	iverilog -g2012 -s alnflash_logic_tb -P alnflash_logic_tb.STEP_CYCLES=2 -o $(RTL_TEST_DIR)/step2 $^
	iverilog -g2012 -s alnflash_logic_tb -P alnflash_logic_tb.WAIT_CYCLES=131072 \
	  -P alnflash_logic_tb.FULL_SUITE=0 -o $(RTL_TEST_DIR)/full_wait $^
	vvp -n $(RTL_TEST_DIR)/main
	vvp -n $(RTL_TEST_DIR)/step2
	vvp -n $(RTL_TEST_DIR)/full_wait

# synthesise with Yosys and refuse latches
rtl-synth: $(RTL_SOURCES)
	@mkdir -p $(BUILD)/synth
	yosys -p 'read_slang $(RTL_SOURCES); synth -top alnflash_logic; select -assert-none t:$$dlatch t:$$adlatch t:$$_DLATCH_* t:$$_DLATCHSR_*; tee -o $(BUILD)/synth/stat.txt stat' \
	  > $(BUILD)/synth/yosys.log
	grep -E '^ +[0-9]+ +cells$$' $(BUILD)/synth/stat.txt | tail -1

cosim: $(COSIM_DIR)/alnflash_cosim.so

# build the d_cosim library with ngspice's Verilator script
# The script names its library after a .v source, so with .sv sources it writes ".so",
# and it exits 0 on a failed build, so the library and the port order are checked here.
$(COSIM_DIR)/alnflash_cosim.so: $(RTL_SOURCES) rtl/alnflash_cosim.sv
	rm -rf $(COSIM_DIR)/work
	mkdir -p $(COSIM_DIR)/work
	cd $(COSIM_DIR)/work && ngspice -b $(VLNGGEN) -- --top-module alnflash_cosim \
	  -GSTEP_CYCLES=1 -GWAIT_CYCLES=8 $(addprefix $(CURDIR)/,$^) > vlnggen.log 2>&1
	test -f $(COSIM_DIR)/work/.so || { tail -20 $(COSIM_DIR)/work/vlnggen.log; exit 1; }
	printf '%s\n' 'VL_DATA(,din_high,23,0)' 'VL_DATA(,din_low,23,0)' > $(COSIM_DIR)/work/inputs.expected
	printf '%s\n' 'VL_DATA(,dout_3,18,0)' 'VL_DATA(,dout_2,18,0)' 'VL_DATA(,dout_1,18,0)' \
	  'VL_DATA(,dout_0,18,0)' > $(COSIM_DIR)/work/outputs.expected
	grep VL_DATA $(COSIM_DIR)/work/_obj_dir/inputs.h | diff - $(COSIM_DIR)/work/inputs.expected
	grep VL_DATA $(COSIM_DIR)/work/_obj_dir/outputs.h | diff - $(COSIM_DIR)/work/outputs.expected
	mv $(COSIM_DIR)/work/.so $@
