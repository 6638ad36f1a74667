.. ---------------------------------------------------------------------------
.. crossings.rst  block benches at the corner crossings
.. ---------------------------------------------------------------------------
.. Written by 'make crossings' (python3 -m lickstart.crossings), not by hand.

==========================
lickstart corner crossings
==========================

1 Runs
======

Each block's shortest bench was run once at every crossing below, in ngspice
on 2026-12-25 at commit 951383d6540d with uncommitted changes. Every figure
comes from the schematics, since no layout is drawn. The ring, gate and duty
benches were run through ``signoff sim``, and the refbuf, retimer, bbpd, div4,
div678 and cntfe benches through their own drivers.

The crossings are listed in the following table.

==========  ======  ======================
crossing    corner  moved from the corner
==========  ======  ======================
ss_cold     ss      temp=-40, vdd=0.665
ff_hot      ff      temp=125, vdd=0.665
ss_rc_low   ss      rscale=0.8, cscale=0.8
ff_rc_high  ff      rscale=1.2, cscale=1.2
==========  ======  ======================

2 Figures
=========

The following table gives every figure that the benches printed, with one
column for each crossing. The limit is that of the specification's row for the
figure, where it has one. MISS marks a figure outside its limit, FAILED a run
that did not finish or printed a line that could not be read, and MISSING a
figure that a run left out.

==========================  ============  ==========  ========  =========  ==========
figure                      limit         ss_cold     ff_hot    ss_rc_low  ff_rc_high
==========================  ============  ==========  ========  =========  ==========
ring.f_low_ghz              at most 6     3.516       4.157     3.264      4.888
ring.f_high_ghz             at least 8    10.85       11.61     9.097      14.8
ring.coarse_step_max_pct                  1.523       1.345     1.363      1.46
ring.coarse_step_max_code                 0           0         0          0
ring.fine_unit_pct                        0.02316     0.02866   0.02931    0.02217
ring.fine_range_pct                       1.915       2.539     2.079      2.469
ring.fine_over_coarse       at least 1.2  1.149 MISS  1.744     1.437      1.485
ring.fine_over_coarse_code                50          46        38         92
ring.band_fine_range_pct                  1.128       1.633     1.422      1.064
ring.band_step_pct                        0.9812      0.9363    0.9893     0.7164
ring.bands_first_code                     23          32        9          54
ring.bands_last_code                      51          68        38         94
ring.prop0_units                          0.2927      0.3141    0.381      0.2148
ring.prop1_units                          1.008       0.999     0.9931     1.006
ring.first_period_error_ps                1.351       1.434     1.234      1.392
ring.start_phase_error_ps                 1.351       1.401     1.197      1.375
ring.start_delay_ps                       48.42       46.03     47.84      45.96
ring.duty_pct                             49.48       49.64     49.09      50.02
ring.power_mw                             0.5424      0.7729    0.5135     1.078
ring.nominal_code                         23          33        10         55
ring.nominal_ghz                          7.966       7.997     7.969      7.982
gate.min_pulse_pct          at least 45   49.33       49.5      49.33      49.53
gate.duty_pct                             49.36       49.54     49.37      49.56
gate.duty_shift_pct                       -0.1775     -0.1088   -0.1411    -0.0401
gate.power_mw                             0.1098      0.1128    0.09732    0.1543
duty.min_pct                at least 47   48.83       48.99     48.45      49.47
duty.max_pct                at most 53    49.82       49.99     49.49      50.28
duty.nominal_pct                          49.23       49.45     48.87      49.9
duty.ck_nominal_pct                       49.43       49.59     49.04      49.97
duty.worst_shift_pct                      0.5911      0.5337    0.6284     0.4316
duty.seeds                                20          20        20         20
duty.coarse_code                          23          33        10         55
duty.freq_ghz                             7.966       7.997     7.97       7.982
refbuf.rise_ps                            5.982       6.262     7.827      4.787
refbuf.fall_ps                            5.149       5.221     6.483      4.109
refbuf.delay_ps                           13.94       11.3      14.02      10.01
refbuf.power_uw                           4.221       11.69     6.789      14.3
retimer.trim_step_ps                      12.99       5.651     5.934      12.22
retimer.trim_step_min_ps                  12.76       5.534     5.818      12.07
retimer.trim_step_max_ps                  13.38       5.806     6.095      12.47
retimer.trim_range_ps                     402.8       175.2     184        378.9
retimer.base_delay_ps                     193.1       113.8     135.4      159.6
retimer.div_ahead_ps                      158.1       88.31     100.3      137.2
retimer.rel_edge_ps                       9.302       9.305     11.82      7.124
retimer.power_uw                          2.111       2.484     2.028      3.087
bbpd.offset_ps                            5.003       -1.804    -1.358     -0.3461
bbpd.clk_to_q_ps                          61.18       33.69     49.05      30.98
bbpd.resolve_1ps_ps                       65.68       36.14     52.87      33.32
bbpd.power_uw                             3.875       10.81     6.198      13.77
div4.k0_start0                            1           1         1          1
div4.k0_start1                            2           2         2          2
div4.k0_start2                            3           3         3          3
div4.k0_start3                            4           4         4          4
div4.tcq_ps                               56.28       42.79     58.04      37.13
div4.first_shift_ps                       1.662       0.4709    1.151      0.8115
div4.setup_ps                             -4.688      -3.281    -2.812     -4.219
div4.power_mw                             0.00813     0.008843  0.007648   0.01155
div4.f_max_ghz                            9.5         15.5      9.5        15.5
div4.divides_max                          1           1         1          1
div678.m0_sel0_start0                     1           1         1          1
div678.m0_sel0_start1                     2           2         2          2
div678.m0_sel0_start2                     3           3         3          3
div678.m0_sel0_start3                     4           4         4          4
div678.m0_sel0_start4                     3           3         3          3
div678.m0_sel0_start5                     4           4         4          4
div678.m0_sel0_start6                     5           5         5          5
div678.m0_sel0_start7                     6           6         6          6
div678.m0_sel1_start0                     1           1         1          1
div678.m0_sel1_start1                     2           2         2          2
div678.m0_sel1_start2                     3           3         3          3
div678.m0_sel1_start3                     4           4         4          4
div678.m0_sel1_start4                     4           4         4          4
div678.m0_sel1_start5                     5           5         5          5
div678.m0_sel1_start6                     6           6         6          6
div678.m0_sel1_start7                     7           7         7          7
div678.m0_sel2_start0                     1           1         1          1
div678.m0_sel2_start1                     2           2         2          2
div678.m0_sel2_start2                     3           3         3          3
div678.m0_sel2_start3                     4           4         4          4
div678.m0_sel2_start4                     5           5         5          5
div678.m0_sel2_start5                     6           6         6          6
div678.m0_sel2_start6                     7           7         7          7
div678.m0_sel2_start7                     8           8         8          8
div678.modulus_sel0                       6.002       6.002     6.002      6.002
div678.modulus_sel1                       7.002       7.002     7.002      7.002
div678.modulus_sel2                       8.002       8.002     8.002      8.002
div678.tcq_ps                             43.17       33.25     44.02      28.96
div678.power_mw                           0.003364    0.003728  0.003248   0.004666
div678.first_edge_misses                  0           0         0          0
div678.map_ok                             1           1         1          1
div678.counts_3ghz_ok                     1           1         1          1
div678.late_release_ok                    1           1         1          1
cntfe.counts_ok                           1           1         1          1
cntfe.clear_ok                            1           1         1          1
cntfe.clear_ps                            28.98       20.45     28.4       19.01
cntfe.power_mw                            0.006785    0.00787   0.006633   0.009914
cntfe.f_max_ghz                           2.375       3.875     2.375      3.875
cntfe.counts_max_ok                       1           1         1          1
cntfe.recovers_ok                         1           1         1          1
==========================  ============  ==========  ========  =========  ==========

3 Failures and misses
=====================

The following runs failed or missed a limit::

   ring.fine_over_coarse at ss_cold: 1.1493 (row fine_overlap): missed
