Crossings of passives and transistors
=====================================

The kit's passives (resistors, MIM capacitors, bipolars) have their own corners,
which the corners of signoff/pleta.toml move together with the transistors. We
also ran the two crossings in which they go against each other, each with every
block's shortest bench. The corners are in records/crossings.toml:

=======================  =======  ======  =====  ========================
Corner                   Process  VDDA    Temp   Passives
=======================  =======  ======  =====  ========================
ss_cold_fast_passives    ss       1.08 V  0 C    bcs (fast)
ff_hot_slow_passives     ff       1.32 V  105 C  wcs (slow)
=======================  =======  ======  =====  ========================

``make record-crossings`` runs all four benches at both corners into
build/records/crossings/. The figures below come from ``signoff sim
records/crossings.toml BENCH --corner CORNER --samples 0`` on 2026-12-25. The
comparator benches ran on the drawn comparator (extracted, C only). The
sampling and dc_levels runs were made earlier the same day with the schematic
comparator, before the drawn one went into the converter, and with the
sampling-path blocks as they stand now. Every run completed without a stall.

=========================================  ======================  ======================
Figure                                     ss_cold_fast_passives   ff_hot_slow_passives
=========================================  ======================  ======================
comparator_delay at +-1 mV, 0 C            5.62 ns                 2.27 ns
comparator_delay at +-1 mV, 105 C          6.19 ns                 2.97 ns
wrong decisions (+-1 mV, +-0.2 mV)         0                       0
comparator_energy                          96.4 fJ                 213.4 fJ
evaluations a CLKC pulse                   1                       1
sampling settle_error_lsb                  0.0028                  0.00017
sampling dac_error_lsb                     0.0088                  0.021
sampling droop_lsb                         0.023                   0.202 (0.470 at 1.08 V)
comparator input current                   0.015 nA                0.054 nA
dc_levels max_error_lsb                    0                       0 (0 at 1.08 V)
=========================================  ======================  ======================

Every row that applies at a corner of the process it shares is met at both
crossings, so no block was changed and no crossing became a row of its own.
The energy row is judged at tt only. At the fast process the comparator spends
213 fJ a decision, as it does at ff_hot (214 fJ), because both the preamp
current and the wiring swing grow there. The droop at the fast crossing is
lower than at ff_hot (0.2496 LSB with the schematic comparator), because the
slow MIM capacitance is 10 % above typical and the same leakage moves the
plates less.
