=====================================
balpfm design failures and their fixes
=====================================

Each entry gives the failure as it was met, its cause and the fix. The
runs named are schematic runs of the channel or of one block.

1. Photodiode node below 0.2 V at 370 nA
   The direct-injection NMOS of W/L 2/1 left the photodiode node at 0.157 V
   at 370 nA in ss at 1.62 V and 0 C (operating point of ``balpfm_di``
   alone). Its gate-source voltage at that current was too large for the
   fixed 0.80 V gate. The device was widened to W/L 10/1, which gives
   0.21 V there. The replica copy follows it.

2. Charge a count 10 % high
   With the first main plate (12.3 um square) the channel counted
   132.4 fC at code 16 at tt (``countcharge`` bench), because the
   comparator input presents 22 to 49 fF on ``integ`` rather than the
   15 to 30 fF that the plan assumed. The plate was reduced to 11.7 um
   square.

3. Trim range short at ff_hot
   With the plate sized for 120 fC at tt, code 31 at ff_hot reached only
   123.4 fC, 2.8 % above the target before any allowance for comparator
   offset or mirror error, while code 0 at ss_cold had 7.4 % to spare.
   The plate was enlarged by about 2 %, so the two ends now have about
   4 % each before allowances.

4. Counts read that differ from the reset pulses
   The first function runs read 3 to 25 counts in sub-integrations that
   held 7 or 8 resets, while the counter alone counted a 20 MHz source
   exactly. The counter's flip-flops were settling in the wrong state
   because ngspice took 0.5 to 2 ns steps across clock edges that the
   one-shot makes itself; its truncation-error test did not see the
   sub-femtocoulomb charges of the cells' inner nodes. The channel benches
   now run with trtol=1 and chgtol=1e-17, and the benches that read counts
   hold the step to 1 ns, which 5 ns steps at ss_cold showed to be needed.
   The function bench compares the counts read with the reset pulses
   (row ``counts_read``) so that a recurrence cannot pass unseen.

5. Simulation time of the synchronous counter
   The first counter was synchronous, 236 transistors, more than half of
   the channel. It was replaced by a ripple counter of 172 transistors,
   which clocks only the bits that change and settles long before the read.

6. Dark output of nanoamperes
   The first dark bench started ``integ`` through ``init``. The photodiode
   node then sat where the operating point had left it with the hold switch
   open, and its slow return through the direct-injection NMOS read as
   0.3 to 1.2 nA (``dark`` at tt). The operating point now holds ``integ``
   at the start level with the one-shot idle, so the photodiode node settles
   with the path connected, and the dark output at ff_hot is 2.6 pA.

7. Power-up state of the counter in the gap bench
   The gap bench read 17 counts at its first gap, with one reset. The
   counter had not been cleared since power-up. The bench now clears it
   during ``init``.

8. Gap race bench that never raced
   The first sweep of the gap bench started ``integ`` up to 400 uV above
   the level at which ``trip`` rose. The hold switch pulls ``integ`` down by
   about 650 uV as it opens (0.27 fC), so every run decided within 30 ns
   of the gap start, before ``blank``, and the race with the read and the
   clear was never reached. The sweep now spans 700 to 1000 uV, where the
   decisions fall from about 100 ns into the gap to after its end.
