Sampler stress at the cold high-supply crossing
===============================================

At ss, −40 C and 1.9 V (crossing ss_cold_hv of benches/crossings.toml) the sampling bench put
1.968 V across the link devices xlink_on and xlink_start, over the 1.95 V of row
sampler_stress. The four locked corners were not affected (1.929 V worst, at ff_hot).

Cause
-----

The stress was between link_gate, clamped at avdd in hold, and the boot capacitor's bottom
plate, which fell to −77 mV at the start of hold with the input at the bottom of its range. The
falling gate still pulls the boot capacitor's top plate down through the link for the first
nanoseconds of hold, and the bottom plate floats from the moment the input device opens until
``late`` turns the ground switch on. A diagnostic copy of the bench, printing every terminal
pair and the node voltages at the instant of the peak, showed late at 0.07 V and the top plate
already 59 mV low at that instant.

Fix
---

A 7 × 7 µm MIM capacitor (about 100 fF) from the bottom plate to avss (xbottom_load) holds the
floating plate within 17 mV of ground. It draws its charge from the input only while tracking.
A wider ground switch (W 4 µm instead of 2 µm) was tried first and gave 1.960 V, since the
switch is not yet on when the plate falls.

.. table:: Sampling and sampler benches with xbottom_load, extracted array (signoff sim on a copy of the tree, 2026-12-25)

   ==============  ==========  =========
   Corner          stress_v    sfdr_db
   ==============  ==========  =========
   tt              1.828       86.33
   ss_cold         1.780       92.91
   ss_hot          1.739       86.52
   ff_hot          1.929       81.70
   ss_cold_hv      1.940       89.80
   ff_hot_lv       1.727       83.42
   ff_cold_hv      1.930       84.83
   ss_hot_plow     1.728       85.39
   ff_hot_phigh    1.927       83.22
   ==============  ==========  =========

The sampler bench gave the same on-resistance (44.5 ohm at tt, 61.4 ohm at ss_hot) and droop
(0.0026 LSB at ss_hot) as before the change.
