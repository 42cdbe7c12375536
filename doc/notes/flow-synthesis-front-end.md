# Synthesis front end of the flow

## Failure

With `VERILOG_FILES` alone, the flow's synthesis stops at once: yosys 0.69's `read_verilog -sv` reports "syntax error, unexpected TOK_ID" at line 271 of `rtl/necia_ctrl.sv`, the `return chosen;` of the function `slot_bit`. A three-line module with a function that ends in `return` fails the same way, and passes when the function assigns its own name instead.

## Cause

yosys's own Verilog reader does not accept `return` in a function. The RTL is SystemVerilog that Icarus and Verilator read as it is.

## Fix

`flow/config.mk` sets `SYNTH_HDL_FRONTEND = slang`, so the flow reads the RTL through yosys's built-in `read_slang`. The RTL is unchanged.
