# Control logic builds

LOGIC_BUILD := $(BUILD)/logic
LOGIC_HD := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
LOGIC_LIBERTY := $(LOGIC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_CELLS := $(LOGIC_HD)/spice/sky130_fd_sc_hd.spice
LOGIC_RTL := rtl/akeril_ctrl.sv

.PHONY: logic logic-bench logic-reset logic-flow

logic: $(LOGIC_BUILD)/ctrl_cosim.vvp $(LOGIC_BUILD)/ctrl_hd.spice

logic-bench:
	tclsh scripts/logic_bench.tcl

logic-reset:
	tclsh scripts/logic_reset.tcl

# Place and route with the stock flow in build/flow, and time both corners
logic-flow:
	tclsh scripts/logic_flow.tcl

# Compile the co-simulation image for d_cosim
$(LOGIC_BUILD)/ctrl_cosim.vvp: $(LOGIC_RTL) benches/logic/ctrl_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s ctrl_cosim -o $@ $^

# Write a Verilog stub for every kit cell, with its pins in SPICE order.
# The stubs are read without the blackbox flag so that 'add -global_input'
# reaches the power pins of every instance.
define LOGIC_STUBS_AWK
function emit(   count, i, field) {
  count = split(header, field, " ")
  printf "module %s (", field[2]
  for (i = 3; i <= count; i++) printf "%s%s", (i > 3 ? ", " : ""), field[i]
  printf ");\n"
  for (i = 3; i <= count; i++)
    printf "  %s %s;\n", (field[i] ~ /^(VPWR|VGND|VPB|VNB)$$/ ? "input" : "inout"), field[i]
  print "endmodule"
  header = ""
}
/^\.subckt sky130_fd_sc_hd__/ { if (header != "") emit(); header = $$0; next }
/^\+/ && header != "" { sub(/^\+/, ""); header = header " " $$0; next }
header != "" { emit() }
END { if (header != "") emit() }
endef
export LOGIC_STUBS_AWK

$(LOGIC_BUILD)/hd_stubs.v: $(LOGIC_CELLS)
	@mkdir -p $(@D)
	awk "$$LOGIC_STUBS_AWK" $< > $@
	@test -s $@ || { echo "no kit cells found in $<"; exit 1; }

# Map to kit cells and write the core as SPICE. The clock gets one strong
# kit buffer in place of a clock tree, because a slow CLK edge straight onto
# every flop lets the early ones race through to the late ones.
$(LOGIC_BUILD)/ctrl_core.spice: $(LOGIC_RTL) $(LOGIC_BUILD)/hd_stubs.v $(LOGIC_LIBERTY) mk/logic.mk
	@mkdir -p $(@D)
	@echo "yosys: mapping akeril_ctrl to sky130_fd_sc_hd, log in $(LOGIC_BUILD)/yosys.log"
	@yosys -q -l $(LOGIC_BUILD)/yosys.log -p "\
	  read_slang $(LOGIC_RTL); \
	  synth -top akeril_ctrl; \
	  dfflibmap -liberty $(LOGIC_LIBERTY); \
	  abc -liberty $(LOGIC_LIBERTY) -dont_use *lpflow*; \
	  read_liberty -lib $(LOGIC_LIBERTY); \
	  setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__df*/CLK; \
	  clkbufmap -buf sky130_fd_sc_hd__clkbuf_16 X:A; \
	  hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  opt_clean -purge; \
	  tee -o $(LOGIC_BUILD)/ctrl_hd_stat.txt stat -liberty $(LOGIC_LIBERTY); \
	  write_verilog -noattr $(LOGIC_BUILD)/ctrl_hd.v; \
	  read_verilog -noblackbox -overwrite $(LOGIC_BUILD)/hd_stubs.v; \
	  hierarchy -top akeril_ctrl; \
	  add -global_input VPWR 1; add -global_input VGND 1; \
	  add -global_input VPB 1; add -global_input VNB 1; \
	  setattr -mod -set blackbox 1 sky130_fd_sc_hd__*; \
	  setattr -mod -unset top akeril_ctrl; \
	  write_spice -big_endian -pos VPWR -neg VGND $@"
	@grep -q '^\.SUBCKT akeril_ctrl ' $@ || { echo "yosys wrote no akeril_ctrl subcircuit"; exit 1; }

# Wrap the core in the pins of the co-simulated ctrl, so that a deck can
# swap one for the other. Every core pin must land on a ctrl pin.
define LOGIC_WRAP_AWK
function pin(name,   base, bit) {
  if (name == "VPWR" || name == "VPB") return "VDD"
  if (name == "VGND" || name == "VNB") return "VSS"
  if (name == "short_out") return "SHORT"
  if (split(name, part, ".") == 1) return toupper(name)
  base = part[1]
  bit = part[2]
  if (base == "edge_in") return "EDGE" (bit + 1)
  if (base == "dac_code") return "DCODE" bit
  return toupper(base) bit
}
FNR == NR {
  if ($$1 == ".subckt" && $$2 == "ctrl") { inside = 1; for (i = 3; i <= NF; i++) ports[++count] = $$i; next }
  if (inside && $$1 == "+") { for (i = 2; i <= NF; i++) ports[++count] = $$i; next }
  inside = 0
  next
}
{ print }
$$1 == ".SUBCKT" && $$2 == "akeril_ctrl" {
  for (i = 3; i <= NF; i++) { core[i - 2] = pin($$i); used[core[i - 2]] = 1; cores = i - 2 }
}
END {
  if (count == 0) { print "no ctrl subcircuit found" > "/dev/stderr"; exit 1 }
  if (cores == 0) { print "no akeril_ctrl subcircuit found" > "/dev/stderr"; exit 1 }
  for (i = 1; i <= count; i++) known[ports[i]] = 1
  for (i = 1; i <= cores; i++)
    if (!(core[i] in known)) { print "core pin " core[i] " has no ctrl pin" > "/dev/stderr"; exit 1 }
  for (i = 1; i <= count; i++)
    if (!(ports[i] in used)) { print "ctrl pin " ports[i] " has no core pin" > "/dev/stderr"; exit 1 }
  printf "\n.subckt ctrl_hd"
  for (i = 1; i <= count; i++) printf "%s%s", (i % 12 == 0 ? "\n+ " : " "), ports[i]
  printf "\nxcore"
  for (i = 1; i <= cores; i++) printf "%s%s", (i % 12 == 0 ? "\n+ " : " "), core[i]
  printf "\n+ akeril_ctrl\n.ends ctrl_hd\n"
}
endef
export LOGIC_WRAP_AWK

$(LOGIC_BUILD)/ctrl_hd.spice: spice/ctrl.spice $(LOGIC_BUILD)/ctrl_core.spice
	awk "$$LOGIC_WRAP_AWK" $^ > $@.tmp
	mv $@.tmp $@
