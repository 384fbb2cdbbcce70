rtl/bit_order_pkg.sv
rtl/reset_sync.sv
rtl/gearbox.sv
rtl/prbs7_generator.sv
rtl/prbs7_checker.sv
rtl/comparator_clock.sv
rtl/tracker.sv
rtl/cal_loop.sv
rtl/bringup.sv
rtl/registers.sv
rtl/tx_logic.sv
