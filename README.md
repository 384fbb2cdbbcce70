# wachtel-drive

wachtel-drive is a 16 GBd NRZ transmitter slice for the retimer chip of an optical module, on
IHP SG13G2. It takes a 128-bit word at 125 MHz and drives the module's host-side board trace
and edge connector. HBT current-mode logic runs from vcc (2.5 V) and CMOS from vdd (1.2 V).
The output stage is a CML current modulator with a second, capacitively degenerated pair beside
it, which adds a decaying current pulse at every transition. The edges are emphasised while the
settled level stays where the main pair puts it.

```
 data[127:0]   gearbox    16 x cmos_mux4   8 x cmos_mux2   8 x level_shift   8 x cml_dff
 125 MHz  ---> (logic) --> 1 Gb/s -------> 2 Gb/s -------> CML 2 Gb/s ------> retimed on 2 GHz
                                                                                   |
   txp/txn <-- pad <-- driver <-- predriver <-- final_mux <-- 2 x cml_mux2 <-- 4 x cml_mux2
   (channel)   termination         16 Gb/s      8 GHz I, Q    8 Gb/s, 4 GHz    4 Gb/s, 2 GHz

 ck8i/ck8q --> clock_buffer --> cml_div2 (4 GHz) --> cml_div2 (2 GHz) --> cml_div2 (1 GHz)
              --> cml_to_cmos --> cmos_div2 (500 MHz) --> cmos_div2 (250 MHz) --> cmos_div2 (word_clk)
 rst_n --> level_shift --> cml_dff on I --> reset retimed again at every divider
```

## Results

Every figure below comes from the schematic (no block is drawn yet, and the channel is its own
ladder netlist), from the link and calibration models fitted from the schematic's decks at the
same corner (the training rows, and the lane's agreement with the model), or, for the logic rows,
from RTL simulation in Icarus, at the worst corner named, in the clean-clone sign-off run named
above the table. The From column says which. The table is written by
`python3 tools/results.py` from that run's `build/signoff/tx/spec/values.csv`. The slice
calibrates itself: at each corner and temperature the blocks bench and the lane run the replica,
comparator and pad decks, fit the calibration model, and run the logic's bring-up in Icarus
against it. The termination and modulation codes that the logic finds are the ones the output
stage runs at. The lane fits the link model at its own corner and runs at the model's best
emphasis code, at which it compares the model's far-end eye with its own. Both
benches include the pad inductor between the output stage and each pad. The training bench runs
the logic's background loop in Verilator along a -40 to 105 C ramp with both rails falling 5 %.

The table comes from the clean-clone CI run of commit aa569e2 (2558 s on 8 cores, about 245 CPU
minutes), which ended in SIGNOFF OPEN: every row that is not met stands on the pending list, and
the three planted faults were caught. The runs outside sign-off are in `doc/blocks.rst`,
`doc/lane.rst`, `doc/model.rst`, `doc/training.rst` and `doc/crossings.rst`.

<!-- results start -->
<!-- written by tools/results.py; do not edit by hand -->
From `signoff run signoff/tx.toml, commit aa569e2, 2026-12-21 14:59 UTC`.

| Row | Limit | Figure | Unit | Corner | From | Status |
|---|---|---|---|---|---|---|
| prbs_typical | <= 0 | 0 | errors | tt | schematic | met |
| prbs_every_corner | <= 0 | 0 | errors | tt | schematic | met |
| prbs_bits | >= 254 | 256 | bits | fast | schematic | met |
| eye_height | >= 60 | 236 | mV | slow | schematic | met |
| eye_width | >= 0.45 | 0.8063 | UI | slow | schematic | met |
| eye_height_stretch | >= 100 (stretch) | 236 | mV | slow | schematic | met |
| eye_width_stretch | >= 0.55 (stretch) | 0.8063 | UI | slow | schematic | met |
| model_height_agreement | <= 20 | 11.49 | % | slow | model against schematic | met |
| model_width_agreement | <= 20 | 3.431 | % | slow | model against schematic | met |
| energy | <= 30 | 23.9 | pJ/bit | tt | schematic | met |
| device_stress | <= 0 | 0 | warnings | tt | schematic | met |
| launch_swing | >= 500 | 630.1 | mVppd | slow temp=105 | schematic | met |
| swing_accuracy | <= 5 | 3.367 | % | slow temp=105 | schematic | met |
| swing_mismatch | <= 5 | 8.29 | % | tt sample 6 | schematic | pending |
| boost_range | >= 7 | 7.159 | dB | slow | schematic | met |
| boost_monotonic | >= 0.1 | 0.7201 | dB | slow | schematic | met |
| dc_level | <= 5 | 3.434 | % | slow | schematic | met |
| return_loss | >= 8 | 12.28 | dB | fast | schematic | met |
| termination | >= 46 and <= 54 | 53.68 | ohm | slow temp=-40 | schematic | met |
| termination_mismatch | >= 46 and <= 54 | 46.74 | ohm | tt sample 8 | schematic | met where measured; not measured at slow, fast |
| pad_capacitance | >= 150 | 151.8 | fF | tt | schematic | met |
| training_swing | <= 5 | 3.805 | % | slow | model from schematic decks | met |
| training_errors | <= 0 | 0 | errors | tt | model from schematic decks | met |
| training_bits | >= 1e+06 | 1.001e+06 | bits | fast | model from schematic decks | met |
| mux4_errors | <= 0 | 0 | errors | tt | schematic | met |
| mux4_bits | >= 254 | 512 | bits | fast | schematic | met |
| channel_loss | >= 14 and <= 14.5 | 14.25 | dB | tt | schematic | met |
| logic_failures | <= 0 | 0 | cases | tt | RTL in Icarus | met |
| logic_cases | >= 6 | 18 | cases | tt | RTL in Icarus | met |
| reset_unknowns | <= 0 | 0 | bits | tt | RTL in Icarus | met |
| route_violations | <= 0 | not measured | violations | | | pending |
| setup_slack | >= 0 | not measured | ns | | | pending |
| hold_slack | >= 0 | not measured | ns | | | pending |
| flow_derate | >= 5 | not measured | % | | | pending |
| final_mux_errors | <= 0 | 0 | errors | tt | schematic | met |
| final_mux_ui_min | >= 56.25 | 62.38 | ps | slow | schematic | met |
| final_mux_ui_max | <= 68.75 | 62.6 | ps | slow | schematic | met |
| code_shift_off | <= 1 | 0.003596 | uA | slow | schematic | met |
| code_shift_on | <= 1 | 8.315e-05 | % | slow | schematic | met |
| code_shift_stress | <= 100 | 97.05 | % | fast | schematic | met |
| output_stage_soa | <= 0 | 0 | warnings | tt | schematic | met |
| output_vce_main | <= 1.55 | 1.486 | V | slow | schematic | met |
| output_vce_slice | <= 1.55 | 1.547 | V | fast | schematic | met |
| main_tail_cold | >= 0.4 | 0.4285 | V | slow temp=-40 | schematic | met |
| driver_real_part | >= -2 | -1.884 | mS | slow | schematic | met |
| code_step_disturbance | <= 0.5 | 0.8942 | % | fast | schematic | pending |
| code_step_settle | <= 20 | 73.38 | ns | slow | schematic | pending |
| mux2_boundary_errors | <= 0 | 0 | errors | tt | schematic | met |
| boundary_setup | >= 60 | 103.2 | ps | slow | schematic | met |
| boundary_hold | >= 60 | 68.01 | ps | fast | schematic | met |
| boundary_mux_setup | >= 20 | 193.5 | ps | slow | schematic | met |
| boundary_mux_hold | >= 20 | 34.95 | ps | fast | schematic | met |
| boundary_errors | <= 0 | 0 | errors | tt | schematic | met |
| boundary_mux_errors | <= 0 | 0 | errors | tt | schematic | met |
| ck1_duty | >= 47 and <= 53 | 48.36 | % | slow | schematic | met |
| lane_recurrence | <= 0 | 0 | errors | tt | schematic | met |
| final_launch_early | >= 60 | 65.79 | ps | fast | schematic | met |
| final_launch_late | <= 100 | 88.25 | ps | slow | schematic | met |
| startup_phase | <= 3.125 | 0.009987 | ps | fast | schematic | met |
| startup_phases_tested | >= 3 | 3 | edges | fast | schematic | met |
| startup_capture_grid | <= 2.5 | 0.01344 | ps | fast | schematic | met |
| startup_held | <= 0 | 0 | edges | tt | schematic | met |
| mux4_errors_cold | <= 0 | 0 | errors | slow temp=-40 | schematic | met |
| mux4_bits_cold | >= 254 | 512 | bits | slow temp=-40 | schematic | met |
| mux2_boundary_errors_cold | <= 0 | 0 | errors | slow temp=-40 | schematic | met |
| training_frozen_gap | <= 1 | 0.8137 | % | slow | model from schematic decks | met |
| iref_zero_clocks | <= 0 | 0 | edges | tt | schematic | met |
| iref_zero_soa | <= 0 | 0 | lines | tt | schematic | met |
| iref_zero_mos_stress | <= 100 | 145.4 | % | fast | schematic | pending |
| mos_stress | <= 100 | 104.5 | % | fast | schematic | pending |
<!-- results end -->

Rows that are not met, and parts of the specification that are not built yet, stand in
`signoff/pending` with their reasons, and CI prints that list.

## Set-up and test

```
make lane     # creates build/venv from requirements.txt, runs the lane at tt, writes doc/img/eye_far_tt.png
make test     # the measurement tests, in the same environment
```

`make lane CORNER=slow` runs another corner; a lane run takes 20 to 30 CPU minutes. The project
needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`, `patch`, Icarus
Verilog (with cocotb from requirements.txt) for the logic, Verilator 5.036 or later with a C++
compiler for the training bench's RTL passes, and
`signoff`, the sign-off tool that judges every row of the specification
(`signoff run signoff/tx.toml`). Only a run that ends in SIGNOFF PASS is signed off. CI
(`.ci/run`) installs what it uses, runs `make test` and then `signoff run` on every configuration
in `signoff/`.

`make mux4`, `make channel`, `make boundary`, `make startup`, `make blocks`, `make calibrate`,
`make replicas`, `make return_loss`, `make link` and `make training` run those benches alone at
`CORNER` (`return_loss` sweeps the pad inductor's spread, `link` fits the link model and draws
its bathtub, `training` runs the background loop over the temperature and supply ramp and
draws its trace). `make logic` runs the logic's cocotb cases and its reset test, and
`make blocks_mismatch` and `make replicas_mismatch` the eight mismatch samples at tt. The slice
needs the 100 uA reference on iref: without it no clock runs and the logic cannot report. The crossings of the corners (`CORNER=slow_cold`, `fast_hot_low`, `slow_fast_passives`,
`fast_slow_passives`) run outside sign-off; `doc/crossings.rst` has their results.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, sizes with their reasons |
| benches/ | ngspice benches: plain decks (benches/blocks/) and the Python scripts that fill in their codes, or build and run their decks; serializer.py holds the CMOS-to-CML netlist that the lane and the boundary bench share, bias_cell.py the bias cell's outputs |
| rtl/ | the logic in SystemVerilog, one module a file (gearbox, PRBS7, registers, comparator clocking, trackers, bring-up and the background loop) |
| model/ | the calibration model (the replica and pad paths fitted over temperature and vcc) and the link model (output stage, pad network, channel and far-end eye) |
| wachtel/ | measurement code (eye, bit compare, edges, boost, return loss, launch swing, stress) and the channel model |
| tests/ | pytest tests of the measurement code, the logic's cocotb cases (tests/logic); tests/cases holds their inputs, tests/slips and tests/faults the planted bugs |
| doc/ | design notes, the bit-order table, the design review, the failures met |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
