Crossings
=========

The signed-off corners hold transistors and passives together (tt, ss_cold with wcs
passives, ff_hot with bcs passives). The specification's ranges also allow the crossings
below, and ``make crossings`` runs each block's shortest bench once at each of them, outside
CI, with the configuration ``benches/crossings.toml`` and the same integration setting.

============  =========  ======  ======  ========
Crossing      Process    Supply  Temp    Passives
============  =========  ======  ======  ========
ff_hot_low    ff         1.08 V  85 C    bcs
ss_bcs_cold   ss         1.08 V  -40 C   bcs
ff_wcs_hot    ff         1.32 V  85 C    wcs
============  =========  ======  ======  ========

The comparator, the slice and the driver of bits 9 and 8 are simulated from their extracted
layouts, as in CI. The delay, reference and wake benches ran on commit 4b8f7f8, whose cells,
decks and configuration are those of the clean-clone run of dbb75e8 in the README, with the
short delay deck of drawn cells, the drivers sized by weight and the wake released after the
first whole period. The offset, noise, balance and bootstart benches ran on commit bd9849b,
whose comparator and decks have not changed since. All ran under the one integration setting
of CI (``method=trap reltol=3e-4 xmu=0.45``). The sampler bench ran on schematics on commit 58f789d at reltol 1e-4, the setting
that its deck keeps for its peaks of a few tens of ps (``doc/notes/integration-setting.rst``),
and the sampling switch has not changed since. The set-up bench ran on commit 4d12b87, with the
head's long-channel DONE inverter.

======================================================  ==========  ===========  ===========  ===========
Figure                                                  Limit       ff_hot_low   ss_bcs_cold  ff_wcs_hot
======================================================  ==========  ===========  ===========  ===========
logic_delay, extracted (ps)                             400         128.9        266.3        86.1
offset, no mismatch (mV)                                reported    0.563        0.363        0.563
comparator noise, estimate (mV rms)                     0.4         0.338        0.160        0.369
reference settling (mV)                                 0.5         0.132        0.100        0.273
comparator balance margin (mV)                          150         224.6        443.7        221.8
sampler start-up error (mV)                             0.98        0.006        0.00014      0.006
wake (ns)                                               1000        239.3        266.6        230.0
sampler Ron max (ohm)                                   reported    108.2        147.7        66.8
sampler settling (uV)                                   reported    10.8         1.0          13.4
sampler droop (mV)                                      reported    0.681        0.0003       0.728
sampler largest VGS (V)                                 1.32        1.091        1.106        1.331
sampler largest VGD (V)                                 1.32        1.095        1.106        1.336
sampler largest VDS (V)                                 1.65        1.325        1.479        1.517
set-up, D0 at 90% to DONE, one cell input per pin (ns)  0.1         0.259        0.276        0.199
======================================================  ==========  ===========  ===========  ===========

On schematics, with the earlier wire estimates, the logic delay was 120.8, 224.8 and 81.9 ps
at these crossings (commit 70548a6). The drawn cells add most at ss_bcs_cold, where their
wiring is charged by the slowest devices.

Every block works at every crossing, and every row of the specification and of the project's
configuration is met there. The sampler's VGS and VGD at ff_wcs_hot exceed the device stress
budget by the same margin as at ff_hot, where the supply is also 1.32 V. That item stands in
``signoff/pending`` with its three attempts (``doc/notes/sampler-stress.rst``). The reference
settles slowest at ff_wcs_hot, with the board source of 20 ohm and 1 nH (0.273 mV, against
0.166 mV with 1 ohm and 3 nH).
