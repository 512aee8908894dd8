AVELO design review
===================

The plan was reviewed before design work by reviewers who had no part in it, working concrete
cases through it (AVELO design review of the plan, findings DR-1 to DR-11). A second review of the
plan and the specification added three cases (S-1 to S-3); nothing was simulated for either
review. Each case is kept below with the test or run that covers it. The status of each, with
today's figures, is in the review table (docs/review.md).

First review
------------

+------+-------------------------------------------+----------+--------------------------------------------+-----------------------------------+
| id   | failing case                              | severity | fix                                        | test or run                       |
+======+===========================================+==========+============================================+===================================+
| DR-1 | gm_b wired like gm_a cancels the signal;  | fatal    | avelo_gm has ports p, n with               | integ_gm (row integ_gm_sign);     |
|      | the wrong fold side latches integrator O  |          | I(zp) = (gm/2)(p - n); gm_b takes p = y-,  | ac_fast gain_db                   |
|      |                                           |          | n = x-                                     |                                   |
+------+-------------------------------------------+----------+--------------------------------------------+-----------------------------------+
| DR-2 | a 1.00 MHz centre leaves 1% at the fast   | major    | centre at 0.94 MHz and 94 kHz with         | f3db_fast, f3db_slow (10 samples  |
|      | corner's high side                        |          | parasitics; signed budget                  | at every point)                   |
+------+-------------------------------------------+----------+--------------------------------------------+-----------------------------------+
| DR-3 | light-load kept the output stage's        | major    | each slice carries its tail and its share  | offset rows (stretch); cmfb_slow; |
|      | current: offset, noise, range steps       |          | of sinks and sources, all switched         | noise_slow run                    |
+------+-------------------------------------------+----------+--------------------------------------------+-----------------------------------+
| DR-4 | 12 uA per gm gives THD -47 to -51 dB      | major    | 15 uA per gm, tail 9 uA                    | thd_fast at every point; idd_fast |
+------+-------------------------------------------+----------+--------------------------------------------+-----------------------------------+
| DR-5 | output stacks leave saturation hot at     | major    | NMOS stack 0.40 V at tt, PMOS stack 0.8 V, | thd_fast's margin_v at 2.7 V,     |
|      | 2.7 V                                     |          | THD run at 2.7 V and 125 C                 | 125 C                             |
+------+-------------------------------------------+----------+--------------------------------------------+-----------------------------------+
| DR-6 | both planted circuit faults would pass    | major    | fault 2 halves the bias resistor; startup  | startup's zero-current start;     |
|      |                                           |          | also starts from the zero-current state    | the faults (not built yet)        |
+------+-------------------------------------------+----------+--------------------------------------------+-----------------------------------+
| DR-7 | ready over an unbiased filter; a latch    | major    | bias_ok at dvdd level; weak default to     | power_order run; ctrl_bench (not  |
|      | holding a random range without dvdd       |          | light-load in avelo_ls                     | built yet)                        |
+------+-------------------------------------------+----------+--------------------------------------------+-----------------------------------+
| DR-8 | func judged one direction at chosen times | major    | func goes light-load, fast, light-load,    | function_tt, function             |
|      |                                           |          | every window judged                        |                                   |
+------+-------------------------------------------+----------+--------------------------------------------+-----------------------------------+
| DR-9 | the model omits what sets cutoff to 4%    | major    | the model takes block runs and the         | model_f3db (not built yet)        |
|      |                                           |          | netlist's capacitors                       |                                   |
+------+-------------------------------------------+----------+--------------------------------------------+-----------------------------------+
| DR-10| the M-node CM loop cannot reach 2 MHz on  | minor    | aim 1 MHz fast and 150 kHz light-load,     | cmfb_fast, cmfb_slow              |
|      | 6 uA                                      |          | 60 degrees                                 |                                   |
+------+-------------------------------------------+----------+--------------------------------------------+-----------------------------------+
| DR-11| verification would not fit CI on a small  | minor    | short offset decks, steps from each        | CI time in the README             |
|      | machine                                   |          | measure, saved nodes only                  |                                   |
+------+-------------------------------------------+----------+--------------------------------------------+-----------------------------------+

Second review
-------------

+------+-------------------------------------------+----------+--------------------------------------------+-----------------------------------+
| id   | failing case                              | severity | fix                                        | test or run                       |
+======+===========================================+==========+============================================+===================================+
| S-1  | func passes when the change to fast never | major    | func's measurement fails the run when the  | own rows function_gain_tt and     |
|      | happens: at 94 kHz the 200 kHz tone is    |          | gain at f0/5 of any window is outside      | function_gain; avelo.post's exit  |
|      | 13 dB down but ripple over signal stays   |          | +-0.5 dB, and the gain of each window is a | status; tests in                  |
|      | small                                     |          | row of the configuration                   | tests/test_spectrum.py            |
+------+-------------------------------------------+----------+--------------------------------------------+-----------------------------------+
| S-2  | with dvdd first, ready can rise before    | major    | ready low whenever synchronised bias_ok is | ctrl_bench with dvdd-first and    |
|      | avdd arrives and stay high through an     |          | low; a new settling count at each rise of  | avdd-dropout sequences (avelo_ctrl|
|      | avdd dropout                              |          | bias_ok in either range                    | not built yet, listed as pending) |
+------+-------------------------------------------+----------+--------------------------------------------+-----------------------------------+
| S-3  | no clk frequency is stated, so a faster   | major    | state clk's least and greatest frequency;  | ctrl_bench at both ends, flow     |
|      | system clock shortens every settling time |          | size the counts for the greatest and       | constrained to the greatest       |
|      |                                           |          | constrain the flow to it                   | (not built yet, listed as pending)|
+------+-------------------------------------------+----------+--------------------------------------------+-----------------------------------+
