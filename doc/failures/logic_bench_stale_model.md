# Logic testbench kept the old model after a model change

## Cause

After the model's parameter file gained output_ff and the crossing delays, `make model logic` rebuilt the model library but left build/logic/logic_tb as it was. Verilator's generated makefile under build/logic/obj tracks the Verilog sources and not the library given on its command line, so it reported nothing to be done. Training in every lane run then failed at model_open with "unknown key 'output_ff'", because the old driver code was still linked into the testbench. The first three runs of `make rates` after the change failed there, and that start was stopped.

## Fix

The Makefile removes build/logic/logic_tb before it calls Verilator, so the testbench links again whenever the model library is newer. A clean build, as in CI, was never affected.
