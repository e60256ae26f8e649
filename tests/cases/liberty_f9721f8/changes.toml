# Entries of the committed Liberty past their tolerance of the reference (the Liberty
# before issue 24's characterizer), written by scripts/list_liberty_changes.py;
# tests/test_libcompare.py holds the Liberty files to it.

[[change]]
corner = "tt"
where = "cell(uts_or2_dio_x1)/pin(X)/internal_power(,CLK)/fall_power(POWER_5x5)[0][4]"
old = 0.002395
new = 0.0026164
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "tt"
where = "cell(uts_or2_dio_x1)/pin(X)/internal_power(,CLK)/fall_power(POWER_5x5)[1][4]"
old = 0.002498
new = 0.0026736
reason = "corrupt before: the output of delay point d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "tt"
where = "cell(uts_or2_dio_x1)/pin(X)/internal_power(,CLK)/rise_power(POWER_5x5)[0][4]"
old = -0.014761
new = -0.00013008
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "tt"
where = "cell(uts_or2_dio_x1)/pin(X)/internal_power(,CLK)/rise_power(POWER_5x5)[1][4]"
old = -0.012541
new = -0.00020472
reason = "corrupt before: the output of delay point d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "tt"
where = "cell(uts_or2_dio_x1)/pin(X)/timing(CLK,rising_edge)/cell_fall(DELAY_5x5)[0][4]"
old = 0.71106
new = 0.72317
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "tt"
where = "cell(uts_or2_dio_x1)/pin(X)/timing(CLK,rising_edge)/cell_fall(DELAY_5x5)[1][4]"
old = 0.74034
new = 0.74887
reason = "corrupt before: the output of delay point d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "tt"
where = "cell(uts_or2_dio_x1)/pin(X)/timing(CLK,rising_edge)/cell_rise(DELAY_5x5)[0][4]"
old = 0.43523
new = 0.49632
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "tt"
where = "cell(uts_or2_dio_x1)/pin(X)/timing(CLK,rising_edge)/cell_rise(DELAY_5x5)[1][4]"
old = 0.45618
new = 0.5095
reason = "corrupt before: the output of delay point d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "tt"
where = "cell(uts_or4_dio_x1)/pin(X)/internal_power(,CLK)/fall_power(POWER_5x5)[0][4]"
old = 0.0027398
new = 0.0029024
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "tt"
where = "cell(uts_or4_dio_x1)/pin(X)/internal_power(,CLK)/fall_power(POWER_5x5)[1][4]"
old = 0.0028153
new = 0.0029842
reason = "corrupt before: the output of delay point d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "tt"
where = "cell(uts_or4_dio_x1)/pin(X)/internal_power(,CLK)/rise_power(POWER_5x5)[0][4]"
old = -0.014144
new = 0.00044952
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "tt"
where = "cell(uts_or4_dio_x1)/pin(X)/internal_power(,CLK)/rise_power(POWER_5x5)[1][4]"
old = -0.011869
new = 0.00023772
reason = "corrupt before: the output of delay point d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "tt"
where = "cell(uts_or4_dio_x1)/pin(X)/timing(CLK,rising_edge)/cell_fall(DELAY_5x5)[0][4]"
old = 0.7172
new = 0.73027
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "tt"
where = "cell(uts_or4_dio_x1)/pin(X)/timing(CLK,rising_edge)/cell_fall(DELAY_5x5)[1][4]"
old = 0.74471
new = 0.75407
reason = "corrupt before: the output of delay point d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "tt"
where = "cell(uts_or4_dio_x1)/pin(X)/timing(CLK,rising_edge)/cell_rise(DELAY_5x5)[0][4]"
old = 0.46292
new = 0.52265
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "tt"
where = "cell(uts_or4_dio_x1)/pin(X)/timing(CLK,rising_edge)/cell_rise(DELAY_5x5)[1][4]"
old = 0.4844
new = 0.5358
reason = "corrupt before: the output of delay point d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or2_conv_x1)/pin(X)/internal_power(,CLK)/fall_power(POWER_5x5)[0][4]"
old = 0.0015785
new = 0.0017008
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or2_conv_x1)/pin(X)/internal_power(,CLK)/rise_power(POWER_5x5)[0][4]"
old = -0.022526
new = -0.0011869
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or2_conv_x1)/pin(X)/internal_power(,CLK)/rise_power(POWER_5x5)[1][4]"
old = -0.017804
new = -0.0010565
reason = "corrupt before: the output of delay point d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or2_conv_x1)/pin(X)/timing(CLK,rising_edge)/cell_fall(DELAY_5x5)[0][4]"
old = 0.48186
new = 0.57037
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or2_conv_x1)/pin(X)/timing(CLK,rising_edge)/cell_fall(DELAY_5x5)[1][4]"
old = 0.51949
new = 0.58967
reason = "corrupt before: the output of delay point d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or2_conv_x1)/pin(X)/timing(CLK,rising_edge)/cell_rise(DELAY_5x5)[0][4]"
old = 0.71577
new = 0.73467
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or2_conv_x1)/pin(X)/timing(CLK,rising_edge)/cell_rise(DELAY_5x5)[1][4]"
old = 0.73266
new = 0.7475
reason = "corrupt before: the output of delay point d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or2_conv_x1)/pin(X)/timing(CLK,rising_edge)/fall_transition(DELAY_5x5)[0][4]"
old = 0.75202
new = 0.7561
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or2_dio_x1)/pin(X)/internal_power(,CLK)/fall_power(POWER_5x5)[0][4]"
old = 0.0015002
new = 0.0020723
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or2_dio_x1)/pin(X)/internal_power(,CLK)/fall_power(POWER_5x5)[1][4]"
old = 0.0015736
new = 0.0021291
reason = "corrupt before: the output of delay point d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or2_dio_x1)/pin(X)/internal_power(,CLK)/fall_power(POWER_5x5)[2][4]"
old = 0.0017563
new = 0.0022301
reason = "corrupt before: the output of delay point d2_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or2_dio_x1)/pin(X)/internal_power(,CLK)/fall_power(POWER_5x5)[3][4]"
old = 0.0020268
new = 0.0022647
reason = "corrupt before: the output of delay point d3_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or2_dio_x1)/pin(X)/internal_power(,CLK)/rise_power(POWER_5x5)[0][4]"
old = -0.052516
new = -0.0042093
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or2_dio_x1)/pin(X)/internal_power(,CLK)/rise_power(POWER_5x5)[1][4]"
old = -0.047832
new = -0.0033333
reason = "corrupt before: the output of delay point d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or2_dio_x1)/pin(X)/internal_power(,CLK)/rise_power(POWER_5x5)[2][4]"
old = -0.033509
new = -0.0014035
reason = "corrupt before: the output of delay point d2_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or2_dio_x1)/pin(X)/internal_power(,CLK)/rise_power(POWER_5x5)[3][4]"
old = -0.013623
new = -0.00031234
reason = "corrupt before: the output of delay point d3_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or2_dio_x1)/pin(X)/timing(CLK,rising_edge)/cell_fall(DELAY_5x5)[0][4]"
old = 1.1273
new = 1.1985
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or2_dio_x1)/pin(X)/timing(CLK,rising_edge)/cell_fall(DELAY_5x5)[1][4]"
old = 1.1709
new = 1.2303
reason = "corrupt before: the output of delay point d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or2_dio_x1)/pin(X)/timing(CLK,rising_edge)/cell_fall(DELAY_5x5)[2][4]"
old = 1.2838
new = 1.3137
reason = "corrupt before: the output of delay point d2_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or2_dio_x1)/pin(X)/timing(CLK,rising_edge)/cell_rise(DELAY_5x5)[0][4]"
old = 0.3793
new = 0.74246
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or2_dio_x1)/pin(X)/timing(CLK,rising_edge)/cell_rise(DELAY_5x5)[1][4]"
old = 0.41487
new = 0.764
reason = "corrupt before: the output of delay point d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or2_dio_x1)/pin(X)/timing(CLK,rising_edge)/cell_rise(DELAY_5x5)[2][4]"
old = 0.55304
new = 0.8333
reason = "corrupt before: the output of delay point d2_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or2_dio_x1)/pin(X)/timing(CLK,rising_edge)/cell_rise(DELAY_5x5)[3][4]"
old = 0.821
new = 0.9479
reason = "corrupt before: the output of delay point d3_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or2_dio_x1)/pin(X)/timing(CLK,rising_edge)/fall_transition(DELAY_5x5)[0][4]"
old = 3.1235
new = 1.6067
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or2_dio_x1)/pin(X)/timing(CLK,rising_edge)/fall_transition(DELAY_5x5)[1][4]"
old = 3.2745
new = 1.6314
reason = "corrupt before: the output of delay point d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or2_dio_x1)/pin(X)/timing(CLK,rising_edge)/fall_transition(DELAY_5x5)[2][4]"
old = 3.7916
new = 1.6791
reason = "corrupt before: the output of delay point d2_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or2_dio_x1)/pin(X)/timing(CLK,rising_edge)/rise_transition(DELAY_5x5)[0][4]"
old = -8.6655
new = 0.90187
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or2_dio_x1)/pin(X)/timing(CLK,rising_edge)/rise_transition(DELAY_5x5)[1][4]"
old = -9.2491
new = 0.9019
reason = "corrupt before: the output of delay point d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or2_dio_x1)/pin(X)/timing(CLK,rising_edge)/rise_transition(DELAY_5x5)[2][4]"
old = -11.377
new = 0.9019
reason = "corrupt before: the output of delay point d2_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or4_conv_x1)/pin(X)/internal_power(,CLK)/fall_power(POWER_5x5)[0][4]"
old = 0.0015956
new = 0.0016988
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or4_conv_x1)/pin(X)/internal_power(,CLK)/rise_power(POWER_5x5)[0][4]"
old = -0.023788
new = -0.0023179
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or4_conv_x1)/pin(X)/internal_power(,CLK)/rise_power(POWER_5x5)[1][4]"
old = -0.018988
new = -0.0021629
reason = "corrupt before: the output of delay point d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or4_conv_x1)/pin(X)/timing(CLK,rising_edge)/cell_fall(DELAY_5x5)[0][4]"
old = 0.47437
new = 0.56357
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or4_conv_x1)/pin(X)/timing(CLK,rising_edge)/cell_fall(DELAY_5x5)[1][4]"
old = 0.51121
new = 0.58167
reason = "corrupt before: the output of delay point d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or4_conv_x1)/pin(X)/timing(CLK,rising_edge)/cell_rise(DELAY_5x5)[0][4]"
old = 0.74426
new = 0.76058
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or4_conv_x1)/pin(X)/timing(CLK,rising_edge)/cell_rise(DELAY_5x5)[1][4]"
old = 0.76071
new = 0.7733
reason = "corrupt before: the output of delay point d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or4_dio_x1)/pin(X)/internal_power(,CLK)/fall_power(POWER_5x5)[0][4]"
old = 0.0018182
new = 0.0023222
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or4_dio_x1)/pin(X)/internal_power(,CLK)/fall_power(POWER_5x5)[1][4]"
old = 0.0018585
new = 0.0023795
reason = "corrupt before: the output of delay point d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or4_dio_x1)/pin(X)/internal_power(,CLK)/fall_power(POWER_5x5)[2][4]"
old = 0.0020001
new = 0.0024519
reason = "corrupt before: the output of delay point d2_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or4_dio_x1)/pin(X)/internal_power(,CLK)/fall_power(POWER_5x5)[3][4]"
old = 0.0022596
new = 0.0024804
reason = "corrupt before: the output of delay point d3_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or4_dio_x1)/pin(X)/internal_power(,CLK)/rise_power(POWER_5x5)[0][4]"
old = -0.052923
new = -0.0037985
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or4_dio_x1)/pin(X)/internal_power(,CLK)/rise_power(POWER_5x5)[1][4]"
old = -0.047914
new = -0.0029205
reason = "corrupt before: the output of delay point d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or4_dio_x1)/pin(X)/internal_power(,CLK)/rise_power(POWER_5x5)[2][4]"
old = -0.033019
new = -0.001065
reason = "corrupt before: the output of delay point d2_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or4_dio_x1)/pin(X)/internal_power(,CLK)/rise_power(POWER_5x5)[3][4]"
old = -0.013013
new = -5.5728e-05
reason = "corrupt before: the output of delay point d3_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or4_dio_x1)/pin(X)/timing(CLK,rising_edge)/cell_fall(DELAY_5x5)[0][4]"
old = 1.1342
new = 1.2121
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or4_dio_x1)/pin(X)/timing(CLK,rising_edge)/cell_fall(DELAY_5x5)[1][4]"
old = 1.1755
new = 1.2407
reason = "corrupt before: the output of delay point d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or4_dio_x1)/pin(X)/timing(CLK,rising_edge)/cell_fall(DELAY_5x5)[2][4]"
old = 1.2887
new = 1.3218
reason = "corrupt before: the output of delay point d2_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or4_dio_x1)/pin(X)/timing(CLK,rising_edge)/cell_rise(DELAY_5x5)[0][4]"
old = 0.42671
new = 0.78796
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or4_dio_x1)/pin(X)/timing(CLK,rising_edge)/cell_rise(DELAY_5x5)[1][4]"
old = 0.46433
new = 0.81
reason = "corrupt before: the output of delay point d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or4_dio_x1)/pin(X)/timing(CLK,rising_edge)/cell_rise(DELAY_5x5)[2][4]"
old = 0.6044
new = 0.8792
reason = "corrupt before: the output of delay point d2_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or4_dio_x1)/pin(X)/timing(CLK,rising_edge)/cell_rise(DELAY_5x5)[3][4]"
old = 0.87422
new = 0.997
reason = "corrupt before: the output of delay point d3_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or4_dio_x1)/pin(X)/timing(CLK,rising_edge)/fall_transition(DELAY_5x5)[0][4]"
old = 3.1339
new = 1.6197
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or4_dio_x1)/pin(X)/timing(CLK,rising_edge)/fall_transition(DELAY_5x5)[1][4]"
old = 3.2808
new = 1.6395
reason = "corrupt before: the output of delay point d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or4_dio_x1)/pin(X)/timing(CLK,rising_edge)/fall_transition(DELAY_5x5)[2][4]"
old = 3.7944
new = 1.6831
reason = "corrupt before: the output of delay point d2_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or4_dio_x1)/pin(X)/timing(CLK,rising_edge)/rise_transition(DELAY_5x5)[0][4]"
old = -8.6619
new = 0.90294
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or4_dio_x1)/pin(X)/timing(CLK,rising_edge)/rise_transition(DELAY_5x5)[1][4]"
old = -9.2437
new = 0.9029
reason = "corrupt before: the output of delay point d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_or4_dio_x1)/pin(X)/timing(CLK,rising_edge)/rise_transition(DELAY_5x5)[2][4]"
old = -11.369
new = 0.9029
reason = "corrupt before: the output of delay point d2_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_conv_x1)/pin(YN0)/internal_power(,CLK)/rise_power(POWER_5x5)[0][4]"
old = -0.010175
new = 0.00053249
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_conv_x1)/pin(YN0)/internal_power(,CLK)/rise_power(POWER_5x5)[1][4]"
old = -0.0078538
new = 0.00055766
reason = "corrupt before: the output of delay point d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_conv_x1)/pin(YN0)/timing(CLK,rising_edge)/cell_fall(DELAY_5x5)[0][4]"
old = 0.48208
new = 0.57107
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_conv_x1)/pin(YN0)/timing(CLK,rising_edge)/cell_fall(DELAY_5x5)[1][4]"
old = 0.51978
new = 0.59037
reason = "corrupt before: the output of delay point d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_conv_x1)/pin(YN0)/timing(CLK,rising_edge)/cell_rise(DELAY_5x5)[0][4]"
old = 0.71735
new = 0.73633
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_conv_x1)/pin(YN0)/timing(CLK,rising_edge)/cell_rise(DELAY_5x5)[1][4]"
old = 0.73428
new = 0.7492
reason = "corrupt before: the output of delay point d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_conv_x1)/pin(YN0)/timing(CLK,rising_edge)/fall_transition(DELAY_5x5)[0][4]"
old = 0.75272
new = 0.7568
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_conv_x1)/pin(YN1)/internal_power(,CLK)/rise_power(POWER_5x5)[0][4]"
old = -0.010181
new = 0.00037319
reason = "corrupt before: the output of delay point o1_d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_conv_x1)/pin(YN1)/internal_power(,CLK)/rise_power(POWER_5x5)[1][4]"
old = -0.007882
new = 0.00041153
reason = "corrupt before: the output of delay point o1_d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_conv_x1)/pin(YN1)/timing(CLK,rising_edge)/cell_fall(DELAY_5x5)[0][4]"
old = 0.48205
new = 0.57097
reason = "corrupt before: the output of delay point o1_d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_conv_x1)/pin(YN1)/timing(CLK,rising_edge)/cell_fall(DELAY_5x5)[1][4]"
old = 0.51994
new = 0.59047
reason = "corrupt before: the output of delay point o1_d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_conv_x1)/pin(YN1)/timing(CLK,rising_edge)/cell_rise(DELAY_5x5)[0][4]"
old = 0.7172
new = 0.7362
reason = "corrupt before: the output of delay point o1_d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_conv_x1)/pin(YN1)/timing(CLK,rising_edge)/cell_rise(DELAY_5x5)[1][4]"
old = 0.73402
new = 0.749
reason = "corrupt before: the output of delay point o1_d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_conv_x1)/pin(YN1)/timing(CLK,rising_edge)/fall_transition(DELAY_5x5)[0][4]"
old = 0.75244
new = 0.7565
reason = "corrupt before: the output of delay point o1_d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_conv_x1)/pin(YN2)/internal_power(,CLK)/rise_power(POWER_5x5)[0][4]"
old = -0.010199
new = 0.00023528
reason = "corrupt before: the output of delay point o2_d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_conv_x1)/pin(YN2)/internal_power(,CLK)/rise_power(POWER_5x5)[1][4]"
old = -0.0079319
new = 0.00027421
reason = "corrupt before: the output of delay point o2_d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_conv_x1)/pin(YN2)/timing(CLK,rising_edge)/cell_fall(DELAY_5x5)[0][4]"
old = 0.48225
new = 0.57127
reason = "corrupt before: the output of delay point o2_d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_conv_x1)/pin(YN2)/timing(CLK,rising_edge)/cell_fall(DELAY_5x5)[1][4]"
old = 0.5206
new = 0.59117
reason = "corrupt before: the output of delay point o2_d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_conv_x1)/pin(YN2)/timing(CLK,rising_edge)/cell_rise(DELAY_5x5)[0][4]"
old = 0.71722
new = 0.73623
reason = "corrupt before: the output of delay point o2_d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_conv_x1)/pin(YN2)/timing(CLK,rising_edge)/cell_rise(DELAY_5x5)[1][4]"
old = 0.73391
new = 0.7489
reason = "corrupt before: the output of delay point o2_d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_conv_x1)/pin(YN2)/timing(CLK,rising_edge)/fall_transition(DELAY_5x5)[0][4]"
old = 0.75333
new = 0.7573
reason = "corrupt before: the output of delay point o2_d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_conv_x1)/pin(YN3)/internal_power(,CLK)/fall_power(POWER_5x5)[0][4]"
old = 0.046908
new = 0.057813
reason = "corrupt before: the output of delay point o3_d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_conv_x1)/pin(YN3)/internal_power(,CLK)/fall_power(POWER_5x5)[1][4]"
old = 0.049204
new = 0.05788
reason = "corrupt before: the output of delay point o3_d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_conv_x1)/pin(YN3)/internal_power(,CLK)/rise_power(POWER_5x5)[0][4]"
old = -0.0022815
new = 0.0083444
reason = "corrupt before: the output of delay point o3_d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_conv_x1)/pin(YN3)/internal_power(,CLK)/rise_power(POWER_5x5)[1][4]"
old = 6.7662e-05
new = 0.0084224
reason = "corrupt before: the output of delay point o3_d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_conv_x1)/pin(YN3)/timing(CLK,rising_edge)/cell_fall(DELAY_5x5)[0][4]"
old = 0.48066
new = 0.57137
reason = "corrupt before: the output of delay point o3_d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_conv_x1)/pin(YN3)/timing(CLK,rising_edge)/cell_fall(DELAY_5x5)[1][4]"
old = 0.51943
new = 0.59137
reason = "corrupt before: the output of delay point o3_d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_conv_x1)/pin(YN3)/timing(CLK,rising_edge)/cell_rise(DELAY_5x5)[0][4]"
old = 0.72404
new = 0.74311
reason = "corrupt before: the output of delay point o3_d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_conv_x1)/pin(YN3)/timing(CLK,rising_edge)/cell_rise(DELAY_5x5)[1][4]"
old = 0.74064
new = 0.7558
reason = "corrupt before: the output of delay point o3_d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_conv_x1)/pin(YN3)/timing(CLK,rising_edge)/fall_transition(DELAY_5x5)[0][4]"
old = 0.75352
new = 0.7576
reason = "corrupt before: the output of delay point o3_d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN0)/internal_power(,CLK)/fall_power(POWER_5x5)[0][4]"
old = 0.010015
new = 0.010128
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN0)/internal_power(,CLK)/fall_power(POWER_5x5)[1][4]"
old = 0.010003
new = 0.010112
reason = "corrupt before: the output of delay point d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN0)/internal_power(,CLK)/rise_power(POWER_5x5)[0][4]"
old = -0.012546
new = -0.00076124
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN0)/internal_power(,CLK)/rise_power(POWER_5x5)[1][4]"
old = -0.010026
new = -0.00075492
reason = "corrupt before: the output of delay point d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN0)/timing(CLK,rising_edge)/cell_fall(DELAY_5x5)[0][4]"
old = 0.46948
new = 0.57107
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN0)/timing(CLK,rising_edge)/cell_fall(DELAY_5x5)[1][4]"
old = 0.51016
new = 0.59087
reason = "corrupt before: the output of delay point d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN0)/timing(CLK,rising_edge)/cell_rise(DELAY_5x5)[0][4]"
old = 0.78922
new = 0.8062
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN0)/timing(CLK,rising_edge)/cell_rise(DELAY_5x5)[1][4]"
old = 0.80639
new = 0.8198
reason = "corrupt before: the output of delay point d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN0)/timing(CLK,rising_edge)/fall_transition(DELAY_5x5)[0][4]"
old = 0.75196
new = 0.7566
reason = "corrupt before: the output of delay point d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN0)/timing(CLK,rising_edge)/fall_transition(DELAY_5x5)[1][4]"
old = 0.76124
new = 0.7652
reason = "corrupt before: the output of delay point d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN1)/internal_power(,CLK)/fall_power(POWER_5x5)[0][4]"
old = 0.0090884
new = 0.009202
reason = "corrupt before: the output of delay point o1_d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN1)/internal_power(,CLK)/fall_power(POWER_5x5)[1][4]"
old = 0.0090725
new = 0.0091803
reason = "corrupt before: the output of delay point o1_d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN1)/internal_power(,CLK)/rise_power(POWER_5x5)[0][4]"
old = -0.012419
new = -0.00080125
reason = "corrupt before: the output of delay point o1_d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN1)/internal_power(,CLK)/rise_power(POWER_5x5)[1][4]"
old = -0.0099416
new = -0.00079034
reason = "corrupt before: the output of delay point o1_d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN1)/timing(CLK,rising_edge)/cell_fall(DELAY_5x5)[0][4]"
old = 0.46925
new = 0.57077
reason = "corrupt before: the output of delay point o1_d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN1)/timing(CLK,rising_edge)/cell_fall(DELAY_5x5)[1][4]"
old = 0.5101
new = 0.59067
reason = "corrupt before: the output of delay point o1_d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN1)/timing(CLK,rising_edge)/cell_rise(DELAY_5x5)[0][4]"
old = 0.78906
new = 0.8061
reason = "corrupt before: the output of delay point o1_d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN1)/timing(CLK,rising_edge)/cell_rise(DELAY_5x5)[1][4]"
old = 0.80614
new = 0.8196
reason = "corrupt before: the output of delay point o1_d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN1)/timing(CLK,rising_edge)/fall_transition(DELAY_5x5)[0][4]"
old = 0.7513
new = 0.7558
reason = "corrupt before: the output of delay point o1_d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN1)/timing(CLK,rising_edge)/fall_transition(DELAY_5x5)[1][4]"
old = 0.76077
new = 0.7647
reason = "corrupt before: the output of delay point o1_d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN2)/internal_power(,CLK)/fall_power(POWER_5x5)[0][4]"
old = 0.010446
new = 0.010551
reason = "corrupt before: the output of delay point o2_d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN2)/internal_power(,CLK)/fall_power(POWER_5x5)[1][4]"
old = 0.010427
new = 0.010533
reason = "corrupt before: the output of delay point o2_d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN2)/internal_power(,CLK)/rise_power(POWER_5x5)[0][4]"
old = -0.012495
new = -0.0010818
reason = "corrupt before: the output of delay point o2_d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN2)/internal_power(,CLK)/rise_power(POWER_5x5)[1][4]"
old = -0.010064
new = -0.0010639
reason = "corrupt before: the output of delay point o2_d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN2)/timing(CLK,rising_edge)/cell_fall(DELAY_5x5)[0][4]"
old = 0.46987
new = 0.57137
reason = "corrupt before: the output of delay point o2_d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN2)/timing(CLK,rising_edge)/cell_fall(DELAY_5x5)[1][4]"
old = 0.51122
new = 0.59197
reason = "corrupt before: the output of delay point o2_d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN2)/timing(CLK,rising_edge)/cell_rise(DELAY_5x5)[0][4]"
old = 0.78868
new = 0.8058
reason = "corrupt before: the output of delay point o2_d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN2)/timing(CLK,rising_edge)/cell_rise(DELAY_5x5)[1][4]"
old = 0.80566
new = 0.8193
reason = "corrupt before: the output of delay point o2_d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN2)/timing(CLK,rising_edge)/fall_transition(DELAY_5x5)[0][4]"
old = 0.7527
new = 0.7572
reason = "corrupt before: the output of delay point o2_d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN2)/timing(CLK,rising_edge)/fall_transition(DELAY_5x5)[1][4]"
old = 0.76284
new = 0.7668
reason = "corrupt before: the output of delay point o2_d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN3)/internal_power(,CLK)/fall_power(POWER_5x5)[0][4]"
old = 0.04459
new = 0.056503
reason = "corrupt before: the output of delay point o3_d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN3)/internal_power(,CLK)/fall_power(POWER_5x5)[1][4]"
old = 0.047065
new = 0.056548
reason = "corrupt before: the output of delay point o3_d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN3)/internal_power(,CLK)/rise_power(POWER_5x5)[0][4]"
old = -0.0028659
new = 0.0086459
reason = "corrupt before: the output of delay point o3_d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN3)/internal_power(,CLK)/rise_power(POWER_5x5)[1][4]"
old = -0.00039917
new = 0.0086871
reason = "corrupt before: the output of delay point o3_d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN3)/timing(CLK,rising_edge)/cell_fall(DELAY_5x5)[0][4]"
old = 0.46924
new = 0.57167
reason = "corrupt before: the output of delay point o3_d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN3)/timing(CLK,rising_edge)/cell_fall(DELAY_5x5)[1][4]"
old = 0.51094
new = 0.59247
reason = "corrupt before: the output of delay point o3_d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN3)/timing(CLK,rising_edge)/cell_rise(DELAY_5x5)[0][4]"
old = 0.7924
new = 0.8098
reason = "corrupt before: the output of delay point o3_d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN3)/timing(CLK,rising_edge)/cell_rise(DELAY_5x5)[1][4]"
old = 0.80959
new = 0.8235
reason = "corrupt before: the output of delay point o3_d1_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"

[[change]]
corner = "ss"
where = "cell(uts_predec2to4_dio_x1)/pin(YN3)/timing(CLK,rising_edge)/fall_transition(DELAY_5x5)[0][4]"
old = 0.75353
new = 0.7579
reason = "corrupt before: the output of delay point o3_d0_4 had not settled within 5% of VDD of its rail before an edge the point measures; measured now with the clock period x2"
