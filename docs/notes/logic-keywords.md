# logic: reserved words as signal names

Cause: rtl/lock_detect.sv first named its flags `small` and `large`. Both
are Verilog charge-strength keywords, so Icarus and Verilator stopped with
syntax errors.

Fix: the flags are `is_small` and `is_large`.
