# Pairs of step-study runs of one arc (coarse, fine: points "slew,load" -> the four tables, ns; failed "slew,load" -> ngspice's message) for stepstudy.settled; read by tests/test_stepstudy.py
# Each run holds the points 0.17,1 and 0.17,3 of sg13g2_IOPadOut4mA c2p->pad, settled or failed, except where a case says otherwise.

[fine_failed]       # the fine run stopped at 0.17,3: 0.17,1 settled in both
coarse.points."0.17,1" = {cell_rise = 1.004, cell_fall = 0.8, rise_transition = 0.6, fall_transition = 0.5}
coarse.points."0.17,3" = {cell_rise = 2.005, cell_fall = 1.6, rise_transition = 1.2, fall_transition = 1.0}
coarse.failed = {}
fine.points."0.17,1" = {cell_rise = 1.0, cell_fall = 0.8, rise_transition = 0.6, fall_transition = 0.5}
fine.failed."0.17,3" = "delay_slew.sp: doAnalyses: TRAN:  Timestep too small; trouble with node pad"

[coarse_failed]     # the coarse run stopped at 0.17,1: 0.17,3 settled in both
coarse.points."0.17,3" = {cell_rise = 2.005, cell_fall = 1.6, rise_transition = 1.2, fall_transition = 1.0}
coarse.failed."0.17,1" = "delay_slew.sp: doAnalyses: TRAN:  Timestep too small; trouble with node pad"
fine.points."0.17,1" = {cell_rise = 1.0, cell_fall = 0.8, rise_transition = 0.6, fall_transition = 0.5}
fine.points."0.17,3" = {cell_rise = 2.0, cell_fall = 1.6, rise_transition = 1.2, fall_transition = 1.0}
fine.failed = {}

[settled_point_missing_in_fine]   # 0.17,3 settled in the coarse run, in no way in the fine
coarse.points."0.17,1" = {cell_rise = 1.004, cell_fall = 0.8, rise_transition = 0.6, fall_transition = 0.5}
coarse.points."0.17,3" = {cell_rise = 2.005, cell_fall = 1.6, rise_transition = 1.2, fall_transition = 1.0}
coarse.failed = {}
fine.points."0.17,1" = {cell_rise = 1.0, cell_fall = 0.8, rise_transition = 0.6, fall_transition = 0.5}
fine.failed = {}

[failed_point_missing_in_coarse]  # 0.17,3 failed in the fine run, in no way in the coarse
coarse.points."0.17,1" = {cell_rise = 1.004, cell_fall = 0.8, rise_transition = 0.6, fall_transition = 0.5}
coarse.failed = {}
fine.points."0.17,1" = {cell_rise = 1.0, cell_fall = 0.8, rise_transition = 0.6, fall_transition = 0.5}
fine.failed."0.17,3" = "delay_slew.sp: doAnalyses: TRAN:  Timestep too small; trouble with node pad"
