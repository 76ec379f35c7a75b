Crossings of the ranges
=======================

The five locked corners pair the slow devices with the low supply and cold,
and the fast ones with the high supply and heat. The specification asks that
each block's shortest bench also run once at the crossings that those corners
leave out, before the corners count as closed. ``benches/crossings.toml``
includes the macro's configuration and adds six corners, each with VREF at
1.0 V:

==============  =======  ========  ========  ===================================
Corner          Devices  VDD (V)   Temp (C)  Resistors and capacitors
==============  =======  ========  ========  ===================================
ss_cold_hv      ss       1.95      -40       high
ff_hot_lv       ff       1.35      125       low
ss_hot_lv       ss       1.35      125       high
sf_hot_lv       sf       1.35      125       typical
ff_rc_high      ff       1.95      125       high
ss_rc_low       ss       1.35      -40       low
==============  =======  ========  ========  ===================================

The last two set the passives against the transistors, for the regulator's
nulling resistor and MIM capacitors. ``make crossings`` runs hold_snm and
write_margin with their 50 mismatch samples, and regulator, read_write and
sleep_entry without samples, at all six. It is not part of CI.

All figures below are from the runs named with each table. The bit cell is
the extracted cell and the macro benches use the extracted array_core
(capacitance only); the rest of the periphery and the regulator are
schematics. No row was missed at any crossing, so no block needed mending and
no crossing was added as a project row.

How the figures were run
------------------------

The figures come from two commands on the same build. The first is the
crossings target as it stood before it split the runs:

``signoff sim benches/crossings.toml hold_snm write_margin regulator
read_write sleep_entry --corner ss_cold_hv,ff_hot_lv,ss_hot_lv,sf_hot_lv,ff_rc_high,ss_rc_low
-j 4 --out build/crossings``

That run also drew the regulator's 20 mismatch samples at every crossing,
which the target now leaves out and which are not reported here. Eight of its
sleep_entry runs (ss_hot_lv, sf_hot_lv, ff_rc_high and ss_rc_low, both loads)
were killed by the kernel for memory, because other simulations were started
beside it on the same machine, and were run again with

``signoff sim benches/crossings.toml sleep_entry --corner
ss_hot_lv,sf_hot_lv,ff_rc_high,ss_rc_low --samples 0 -j 1 --out build/crossings_sleep``

Bit cell
--------

Figures are mean minus three sigma of 50 fixed-seed samples, on the extracted
bit cell. The hold noise margin's bench supplies the cell from 0.93 V (and
0.85 V for the stretch row) whatever the corner's VDD, so corners that differ
only in VDD give the same figure.

==============  =====================  =====================  =================
Corner          Hold SNM at 0.93 V     Hold SNM at 0.85 V     Write margin
                (at least 100 mV)      (stretch, above 0)     (at least 150 mV)
==============  =====================  =====================  =================
ss_cold_hv      301.0 mV               260.3 mV               684.5 mV
ff_hot_lv       281.1 mV               251.1 mV               442.7 mV
ss_hot_lv       319.6 mV               289.6 mV               320.0 mV
sf_hot_lv       212.6 mV               182.1 mV               513.0 mV
ff_rc_high      281.1 mV               251.1 mV               864.4 mV
ss_rc_low       301.0 mV               260.3 mV               292.3 mV
==============  =====================  =====================  =================

The lowest hold noise margin is at sf_hot_lv, as at sf_cold among the locked
corners. The lowest write margin is at ss_rc_low, slow devices at 1.35 V and
-40 C.

Regulator
---------

VDDA (limits 0.93 to 1.07 V) and the loop's phase margin by Tian injection
(at least 45 deg), at the three loads, without mismatch.

==============  ===========  ==========  ==========  ===========  ==========  ==========
Corner          VDDA 10 nA   VDDA 1 uA   VDDA 20 uA  PM 10 nA     PM 1 uA     PM 20 uA
==============  ===========  ==========  ==========  ===========  ==========  ==========
ss_cold_hv      1.0039 V     1.0025 V    0.9977 V    64.0 deg     78.9 deg    99.0 deg
ff_hot_lv       1.0077 V     1.0049 V    0.9947 V    64.8 deg     77.1 deg    93.7 deg
ss_hot_lv       1.0054 V     1.0035 V    0.9957 V    67.2 deg     79.1 deg    95.9 deg
sf_hot_lv       1.0062 V     1.0038 V    0.9949 V    65.5 deg     78.3 deg    94.4 deg
ff_rc_high      1.0105 V     1.0077 V    0.9974 V    69.0 deg     80.2 deg    95.8 deg
ss_rc_low       1.0032 V     1.0018 V    0.9963 V    59.1 deg     74.9 deg    96.0 deg
==============  ===========  ==========  ==========  ===========  ==========  ==========

The lowest phase margin is at ss_rc_low and 10 nA (59.1 deg), and the
highest VDDA at ff_rc_high and 10 nA (1.0105 V). Neither was analysed further,
since both keep a wide margin to their limits.

Read and write
--------------

read_write: words 0, 1, 14 and 15 with the checkerboard, its inverse and a
distinct value, from the inverse pattern.

==============  ======  =========  ===========  ===========  =============================
Corner          Errors  Bits read  Access (ns)  Energy (pJ)  Smallest falling-edge
                                                             separation (ns)
==============  ======  =========  ===========  ===========  =============================
ss_cold_hv      0       192        0.867        4.59         0.095 (SAE before RWL)
ff_hot_lv       0       192        1.262        2.47         0.089 (SAE before RWL)
ss_hot_lv       0       192        1.853        2.27         0.167 (SAE before RWL)
sf_hot_lv       0       192        1.451        2.20         0.109 (SAE before RWL)
ff_rc_high      0       192        0.704        5.89         0.045 (SAE before RWL)
ss_rc_low       0       192        2.438        2.10         0.269 (SAE before RWL)
==============  ======  =========  ===========  ===========  =============================

The longest access is 2.438 ns at ss_rc_low, inside the 3.5 ns stretch, and
the highest read energy 5.89 pJ at ff_rc_high, inside 8 pJ. The tightest
separation is SAE falling 45 ps ahead of the read word line at ff_rc_high; the
other three separations there are 0.277 ns (RWL before PRE_N), 0.301 ns (WWL
before WDEN) and 0.182 ns (WWL before the latch opens).

Sleep and wake
--------------

sleep_entry: four words written, four clock cycles under RET, the clock
stopped low for 50 us, wake and all 16 words read. The errors count all 256
bits against the full list.

==============  =====  ======  ======  ============  ============  ===========  ===========  ==========
Corner          Load   Errors  Word 6  VDDA at end   VDDA lowest   Highest RWL  Lowest RBL   I(VDD) in
                                       of sleep (V)  in sleep (V)  or WWL (mV)  (V)          sleep (uA)
==============  =====  ======  ======  ============  ============  ===========  ===========  ==========
ss_cold_hv      10n    0       0       1.0039        0.9673        0.583        1.9406       0.00168
ss_cold_hv      20u    0       0       0.9979        0.9979        0.583        1.9405       0.00173
ff_hot_lv       10n    0       0       1.0078        0.9858        0.819        1.3408       11.3
ff_hot_lv       20u    0       0       0.9950        0.9950        0.819        1.3408       11.3
ss_hot_lv       10n    0       0       1.0054        0.9814        0.329        1.3281       0.473
ss_hot_lv       20u    0       0       0.9960        0.9960        0.329        1.3281       0.487
sf_hot_lv       10n    0       0       1.0063        0.9823        0.543        0.8593       0.673
sf_hot_lv       20u    0       0       0.9952        0.9952        0.543        0.8594       0.66
ff_rc_high      10n    0       0       1.0106        0.9978        1.546        1.9362       31.9
ff_rc_high      20u    0       0       0.9978        0.9978        1.546        1.9362       31.9
ss_rc_low       10n    0       0       1.0032        0.9630        0.264        1.3442       0.000796
ss_rc_low       20u    0       0       0.9964        0.9964        0.264        1.3438       0.000796
==============  =====  ======  ======  ============  ============  ===========  ===========  ==========

Every run read all 256 bits without error after the wake, and READY rose
40.4 to 42.1 ns after the wake edge. The lowest VDDA in sleep, 0.9630 V at
ss_rc_low and 10 nA, is the dip after sleep entry, above the 0.93 V row. The
highest I(VDD) in sleep is at ff_rc_high, the fast devices at 1.95 V and
125 C, as at ff_hot; at 1.35 V and 125 C (ff_hot_lv) the periphery draws
11.3 uA.
