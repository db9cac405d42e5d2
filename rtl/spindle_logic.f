rtl/spindle_pkg.sv
rtl/prbs_gen.sv
rtl/tap_regs.sv
rtl/skew_cal.sv
rtl/bringup_seq.sv
rtl/ser32to16.sv
rtl/spindle_logic.sv
