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

9. Comparator offset above its budget
   Twelve and twenty-four copies under the kit's mismatch models gave an
   offset sigma of 2.7 to 3.0 mV with input pairs of 7.8 um2 (NMOS) and
   16 um2 (PMOS). Doubling each pair alone gave 2.5 and 2.6 mV, doubling
   both 2.2 mV, and doubling the second stage's area 2.5 mV while slowing
   the crossing at ss by 5 ns. The NMOS pair was made three times and the
   PMOS pair twice as wide, in four fingers each. The schematic then gave
   1.84 mV and the extracted comparator 1.69 mV (row
   ``comparator_offset``, 100 samples), and the comparator's load on
   ``integ`` rose from 36 to 87 fF at tt, which the main plate gave back.

10. Comparator resistor of xhigh poly
    The 440 kOhm resistor between ``vb`` and ``out`` was one res_xhigh_po
    bar, which loses its temperature coefficient in ngspice. Sixteen
    res_high_po bars of 27 um in series replace it. Their extra
    capacitance cost 0.4 ns at ss in the schematic. Removing the resistor
    altogether gave 2.0 mV of offset but an 18.6 ns crossing at tt, and a
    166 kOhm chain doubled the offset to 5 mV.

11. Extracted comparator 4 ns slower than its schematic
    The first drawing of the comparator gave 15.3 ns from crossing to
    ``trip`` at ss, 1.62 V, 0 C, against 11.6 ns for the schematic, and
    the channel's ``trip`` bench reached 19.75 ns at ss_cold. The drawn
    loads on ``out`` (10.7 fF) and ``vb`` (14.3 fF) slowed the first
    stage, and about 1 fF on each of ``o2`` and ``o3`` slowed the weak
    second stage and the minimum first inverter by about 1 ns per fF.
    The second stage's pair became 1.6/0.4 instead of 0.8/0.8 (the same
    area, so the same offset), its mirror three times as wide, and the
    first inverter twice minimum. A tail three times as wide was tried
    as well and dropped, since it was slower by 0.4 ns at ss and drew
    26 uA instead of 20 uA at ff with ``integ`` idle (schematic with the
    drawn loads added by hand). The core's
    ``trip_delay`` is now 15.5 ns at ss_cold (core bench, extracted).

12. Trim bank out of step after extraction
    With plates sized as 1, 2, 4, 8 and 16 times 4.13 fF, the extracted
    bank stepped down by 0.03 fF from code 15 to code 16. Each trim bit
    carries about 2 fF besides its plate, mostly the channel of its
    switch (W 0.42, L 0.35) and its lead, so the small bits were
    relatively too heavy. A plate cannot be smaller than 1.0 um (capm.1),
    so bit 0 was set at that minimum and the others sized from the
    extracted overhead of each bit to 2, 4, 8 and 16 times bit 0. The
    extracted bits are now 4.91, 9.83, 19.63, 39.29 and 78.55 fF at tt,
    and the bank spans -19 % to +18 % of C(16) instead of 16 %.

13. Count-charge bench window at ss_cold
    With the larger comparator, code 31 at ss_cold needs 1.79 us a count,
    so the sixth reset after 4 us fell beyond the 13 us run and the
    bench stopped with no value. The runs now last 15 us.

14. Core trip bench slope
    The core's own ``trip`` bench ramps ``integ`` through the photodiode
    path, and 200 nA gave 0.41 mV/ns at ss_cold, where the capacitance is
    highest, which lengthened the delay to 20.2 ns. A first run now
    measures the slope and the photocurrent is scaled so that the second
    run crosses at 0.50 mV/ns.

15. Calibration mirror matching
    The mirror's ratio sigma is 0.41 % (300 samples) to 0.44 % (100
    samples) against the plan's 0.3 %. In 40-copy runs without a fixed
    seed, twice the width of every PMOS unit gave 0.35 % and twice the
    width of the NMOS turnaround 0.36 %, against 0.38 % at the present
    size. With one fixed seed, both together gave 0.37 % against 0.43 %,
    and four times the width of the LVT cascodes gave no change. The area that 0.3 % would need was not spent on a block that
    a column of channels will share, and the row stays open.

16. Reset pulses over-counted at ff_hot
    The function bench counted reset pulses as the time ``rst_b`` spent
    low divided by the width of the first pulse after the read. At
    ff_hot that pulse was the one released when a gap ended, 26 ns wide
    against about 32 ns for the rest, so the bench found 89 pulses where
    the counter had read 73 and ``counts_read`` failed, while the
    conversion error (+8.8 %) showed no count lost. The bench now counts
    the rising edges of the reset one by one.

17. Model calibrated with bit 4 missing
    The first model runs under the trim logic landed on code 29 and read
    100 nA within 0.001 %. The logic drives ``trim`` unknown until its
    reset, and the model compared the new code with the old one with
    ``!=``, which is never true against an unknown value, so the model
    kept code 0's capacitance while the logic believed it had code 16.
    The model now starts from code 0, applies a code only once it is
    known, and compares codes with ``!==``. The search then lands on
    code 13 at tt, which the transistor count charges predict.

18. Burst after a gap overstated by the model
    The first model returned parked charge through one exponential with
    the weak-inversion slope of the injection NMOS (30.8 mV at tt). An
    operating-point sweep of ``balpfm_di`` showed that this law gives
    6.7 uA where the transistor carries 4 uA, so the burst after a gap at
    200 nA, and the charge lost to it, came out about twice too large.
    The injection NMOS is now an exponential in four pieces, 20 nA to
    200 nA, 200 nA to 1 uA, 1 uA to 3 uA and above, with each slope from
    the same sweep at the run's corner (34, 38 and 44 mV at tt above
    200 nA). Inside a piece the return keeps its closed form, so the
    model still runs event by event.

19. Agreement missed at ff_hot
    The agreement bench at ff_hot gave -2.13 % at 20 nA (model period
    5.344 us against 5.460 us). The count charge behind the model came
    from periods 3 to 6 of a run whose photodiode started at 0.30 V,
    91 mV below its level at 20 nA to 50 nA at ff_hot, and the 180 fC
    that the injection NMOS returned while it settled fell inside the
    measured periods. The crossing delay fitted between 50 nA and 200 nA
    came out 18.7 ns against the 8.1 ns seen directly. The count charge
    and agreement decks now start the photodiode at the level that a copy
    of the injection path gives at the same current, which moved the
    fitted delay to 11.4 ns and the agreement at ff_hot to -0.67 %.

20. Logic bench expectation off by a quarter LSB
    The first logic bench placed each case's capacitance and derived its
    expected code from the charge formula C x 0.3 V + I x td, which leaves
    out the charge that the model loses to parked charge returning after
    each gap and reset. Every case then sat 0.2 to 0.25 LSB below its label,
    and the part labelled -0.4 LSB below code 0 read 529.5 counts against
    533.3 +- 3.7. The bench now runs the model for two frames at each
    neighbour of the final code and takes the nearest code and the LSB
    step from those counts. By them the same part lies 0.7 LSB below
    code 0, beyond the range, so it is held to code 0 with ``cal_fail``
    low, and the error bound of half an LSB and one count applies to the
    parts whose target lies between two codes.

21. Counts lost or added at looser truncation error
    To shorten the start-up calibration, the count check of the function
    bench was run at 100 nA with 10 ns steps and looser settings. trtol 3
    read 53 counts for 64 reset pulses, trtol 7 read 129, and chgtol 1e-16
    read 114. Device bypass held at 10 ns, but with 20 ns steps it read 65
    for 64, and with 50 ns steps 89 for 65 (and 12 for 13 at 20 nA). As in
    entry 4, the counter's flip-flops settle in the wrong state on clock
    edges that the circuit makes itself. The calibration keeps trtol=1 and
    chgtol=1e-17 without bypass and adds KLU. Its 50 ns maximum step holds
    at 20, 100 and 200 nA (``make calstep``, ``runs/calstep.txt``).

22. Calibration far over its CPU budget
    The steps of a channel run crowd into the reset pulses: about 870 time
    points a pulse, most of them between the comparator's trip and the
    start of the reset and around the reset's release, at a median step of
    17 ps. Between pulses the step stays at its maximum, so a longer
    maximum step saves little: at 20 nA a 50 ns step took 91 s of CPU
    against 145 s at 5 ns, but at 100 nA the four steps from 5 ns to 50 ns
    took 374 s to 428 s and at 200 nA 746 s to 766 s (``make calstep``,
    ``runs/calstep.txt``). The first estimate of the 4.56 ms calibration,
    about 3,800 pulses at about 1 ms a Newton iteration on 2,122
    equations, was 4.8 CPU-hours. The whole run at 50 ns with KLU
    (``make calibrate``, ``runs/calibrate.txt``) landed on code 13 with
    ``cal_fail`` low, the code that the model finds at tt, after 3,789
    pulses and 14,599 s of ngspice CPU, 4.06 hours against the 2 allowed.
    Three settings are recorded: the function bench's 1 ns step (about
    5.5 hours projected from its CPU a step), looser truncation error and
    device bypass (entry 21, which lose or add counts), and the 50 ns step
    with KLU of this run. The speed of KLU alone was not measured. The
    budget is not met. The run was repeated from a clean checkout of
    commit de4c408 with the recipes that now write the record: it landed
    on the same code with the same counts in 15,317 s (4.25 hours), and
    the step proof took 77 s to 668 s a run (the records now under
    ``runs/``).

23. Time reversal in the co-simulation
    The first whole calibration run with 50 ns steps stopped at 9.95 us
    with "time reversal in Icarus Shim VPI". d_cosim shortens a step that
    ran past a change of the logic's outputs, and when that shortened step
    then failed, ngspice went back before the time that Icarus had already
    reached. The logic's outputs now leave d_cosim one maximum step plus
    10 ns late, so no step is shortened. The logic then reads ``count``
    440 ns into the gap as the channel sees it.

24. Calibration stages logged one stage out of step
    The first calibration wrapper logged a stage at each ``frame_start``,
    which the logic raises every 64 reads during calibration, while a
    search stage lasts 65 sub-integrations because its first read, taken
    at the old code, is dropped. Against a behavioural channel the logged
    codes lagged the counts by one stage. The wrapper now logs a stage when
    the search closes it.

25. Photocharge gained at 2 nA at ss_cold
    The photocharge bench, which compares the charge that the reset
    reference returns to ``integ`` with the charge that leaves the
    photodiode node between two falls of ``integ`` through 0.9 V, read
    +0.36 % at 2.17 nA at ss_cold, against -0.04 % at tt, -0.09 % at
    ff_hot and within 0.04 % from 21.3 nA to 197 nA at every corner
    (``photocharge``, extracted leaves). The window opened 1.5 ns after the
    hold switch closed at the end of a gap. At 2 nA the injection NMOS
    draws the gap's photocharge mostly from its own drain, which falls
    from 0.90 to 0.64 V in the gap while the photodiode node moves
    0.17 mV. When the switch closes, charge sharing steps ``integ`` through
    0.9 V while the drain is still about 0.1 V low. The window closed on a
    settled crossing, so the 0.8 fC that refilled the drain, its junction
    and its gate overlap was counted as photocharge. The fault was in the
    bench, not the circuit. In one run, every window that opened at that
    crossing carried the same 0.78 fC, and every other window read +0.066 %
    at any length. At 5 nA and 10 nA a window that closed 1 ns after a gap
    read -0.41 % and -0.14 %. The +0.066 % left over was ngspice's default
    gmin of 1e-12 S across every junction, a net 1.4 pA out of ``integ``.
    With gmin at 1e-15 S a settled window read +0.015 %, and the source
    terminal of the injection NMOS matched I x T plus 2 pF times the change
    of the node within 0.001 fC. One-off runs with the gaps held low, with
    a hold switch of twice the width, with a 1 ns step and with reltol 1e-4
    had read +0.07 %, +0.29 %, +0.30 % and +0.35 %; all but the first kept
    the same first crossing, and the first had only the gmin part. The
    bench now skips a crossing within 0.5 us after the end of a gap or of
    init, lowers gmin to 1e-15 S as the dark bench does, and leaves its
    figure out when a current finds no window.
    ``benches/dev_photowindow.sp`` lists each crossing against the drain
    state and the error of each window.

26. Calibration mirror error split and its cure
    A development deck that samples mismatch on one device type at a time
    (``benches/dev_mirror_split.sp``, tt, seeds 1 to 100, 0.39 % with every
    device sampled) gave 0.28 % from the NMOS turnaround stacks and 0.27 %
    from the PMOS units, while the LVT cascodes and the LVT diode device
    add nothing. The split is even, not mostly NMOS as the hand estimate
    had it. The PMOS units run in strong inversion, where a unit's error
    rests on its length and not its width, which is why wider units did
    not help (entry 15). The NMOS sink has no room for more overdrive: at
    ss_cold ``pc`` sits at 0.254 V and dips to about 0.204 V in a gap, and
    the sink holds within 0.1 % only above about 0.19 V. The best static
    sizing found, PMOS units of 8 x 3/20 with NMOS stacks of 6 x 12/20,
    gave 0.26 % on the development seeds (about 0.30 % on the sign-off
    draws, which read 12 % higher) for twice the gate area, and left the
    ``iref`` pin at 0.149 V at ss_cold. Rotation, tried in a development
    frame with kit NMOS switches driven by bench sources
    (``benches/dev_calsrc_rotation.sp``), stepped the PMOS output unit once
    a gap and swapped the turnaround's diode and sink twice a frame; over
    100 seeds the frame's ratio sigma fell from 0.390 % to 0.0058 %, with a
    systematic +0.097 % at tt, -0.018 % at ss_cold and +0.204 % at ff_hot
    without mismatch. Swapping the turnaround at every gap added +1.6 %,
    because each swap draws about 16 fC from ``pc`` into the stack tops.
    Rotation is the topology taken for the drawn calibration source. It
    needs a step clock and a frame-half signal from the sequencer, a ring
    of standard cells and 26 switches, and was not built into the channel
    in this stage, so ``mirror_ratio`` stays open at 0.44 %. The three
    recorded attempts are the wider devices of entry 15, the static sizing
    and the rotation frame of this entry.

27. Gain point on a count plateau
    With every noise source on, the model read 100 nA at tt at -0.0000 %
    with a standard error of 0.0001 % (model bench, tt). 100 nA is 25
    counts in three sub-integrations, and the burst after each gap pulls
    the crossings into step with the gaps. Shot, kT/C and comparator noise
    are too small to unlock it, and the calibration locks the same way.
    The gain is now the mean error over five currents within 4 % of
    100 nA (96.37, 98.23, 100.11, 101.97 and 103.79 nA), each printed with
    its standard error, and the spread of the five is printed beside it.

28. Error of reading on count plateaus
    With 44 currents and noise on, the model at ss_cold read exactly
    192.0 nA from 195.9 to 198.6 nA (-3.33 %), with further plateaus at
    168, 171, 174 and 180 nA (model bench, parameters of the core before
    the comparator's bias was bounded). The charge lost in the crossing
    delay grows while parked charge returns after a gap, which locks the
    counts to the gaps. On the extracted leaves at ss_cold the crossing
    delay falls only from 15.4 ns at 0.5 mV/ns to 13.3 ns at 8 mV/ns, so
    the model's fixed delay overstates the burst loss by at most about
    14 % and the plateaus are the circuit's. Model runs over 28 currents
    from 150 to 200 nA at ss_cold read -3.06 % as built, -2.94 % with a
    14 ns delay, -1.91 % with 12 ns, -0.87 % with 8 ns, -2.10 % with the
    parked charge returned 1.5 times slower and -1.96 % with it twice as
    slow. The stretch of 3 % needs a crossing delay of at most about 12 ns
    at ss_cold or a slower return. Neither was built, and
    ``reading_error_stretch`` is printed as missed.

29. Model sweep too slow
    Under the 10 MHz logic clock the model took 0.2 s a frame at 2 nA and
    0.44 s at 200 nA in Icarus, too slow for a 44-point sweep with noise.
    After calibration the testbench now drives gap, blank, the read and the
    clear itself with the logic's timing, which the logic bench checks on
    the RTL, and Newton's method from the all-returned bound finds each
    crossing in about four steps. A frame now takes 12 ms at 2 nA and
    0.19 s at 200 nA.

30. Injection slopes lost in the block deck
    After the replica path's operating points were added to
    ``model_blocks.sp``, ngspice reported ``vt_di_mv: no such variable``.
    Vectors belong to the plot that made them, and the next operating
    point made a new plot. The slopes are now copied into variables as
    soon as they are computed.

31. Count charge following the supply through the comparator
    The ``supply`` bench at tt gave +2.04 % and -1.81 % at 1.62 V and
    1.98 V against 1.8 V. Holding the trim plates left it at +2.06 % and
    -1.89 %. With the comparator alone on a fixed 1.8 V it fell to +0.21 %
    and -0.23 %, and with the one-shot alone on a fixed supply it was
    -1.41 % and 0.0 %. The extracted comparator drew 29.9, 27.8 and
    25.9 fC from ``inn`` across the swing at 1.62, 1.8 and 1.98 V, while
    its switching level moved only 0.16 mV, because the self-biased levels
    inside it follow the supply. The bounded bias of entry 32 gives
    +0.83 % and -0.68 %.

32. Bounding the comparator's current
    Four designs were tried on the schematic of the comparator alone at
    0.5 mV/ns, against idle currents of 5.7, 1.7 and 20.0 uA at tt,
    ss_cold and ff_hot and crossings of 5.9, 7.8 and 4.5 ns. A series NMOS
    limiter gated by ``vth`` under the N tail let ``vb`` rise to 1.47 V at
    ff_hot, which starved the PMOS pair and left the first inverter at
    22 uA (25.5 uA idle). The N tail gated by ``vth`` directly gave 4.5 and
    2.3 uA at tt and ss_cold but 13.1 uA at ff_hot, with the crossing lost.
    Both P tails mirrored from a reference gated by ``vth``, with the PMOS
    second stage kept, bounded the output's high level near the tail node,
    so the second stage never turned off and idled at 9.9 uA at ff_hot.
    An NMOS-input second stage with its tail at ``vth`` and a 1:1 load
    mirror bounded the current (4.7, 3.1 and 6.3 uA) but slowed the
    crossing to 18.6 ns at ss_cold. The load mirror at a third brought it
    to 6.8 ns, and this design was drawn. The first stage's N tail stays
    biased from the amplifier's own ``vb`` node.

33. Trim bank out of step after the plate holds
    Each hold switch with its metal3 riser added about 1 fF to its bit
    (``benches/dev_capbank.sp``, tt): 6.03, 10.88, 20.62, 40.24 and
    79.49 fF, ratios 1.80, 3.42, 6.68 and 13.19. The step into bit 4 was
    then 1.7 fF against a 6.0 fF LSB. The plates were resized from bit 0,
    held at the 1.0 um minimum, to 1.95, 3.07, 4.56 and 6.585 um. The LSB
    is now 6.03 fF at tt instead of 4.91 fF.

34. Count charge at code 16 up after the holds and the new comparator
    After entry 33 ``countcharge`` at tt gave 129.6 fC at code 16 instead
    of 124.2 fC, because bit 4 grew by 17.8 fF, which would have put
    ``function_tt`` near -7.7 %. The main plate went from 9.97 to
    9.555 um. The bounded comparator then raised its input charge from
    27.8 to 29.6 fC and ``supply`` gave 126.7 fC at 1.8 V, and the plate
    went to 9.3 um for 123.8 fC.

35. Long gate contacts in the comparator layout
    The kit's generator draws the gate contact along the whole gate, 1.42 um
    for L 1.58. A stripe or rail taken past such a contact failed metal1
    spacing, and a ``vb`` via under M6's contact sat 0.13 um from it. Mr,
    M7 and Md take their contacts on the side away from the stripes, M7's
    source reaches ``vss`` on metal2, and ``vb`` was moved up.

36. Start-up bench with integ floating and no reset
    The first start-up bench with ``integ`` floating from 0 V had no
    capacitor bank, so ``trip`` stayed high, the one-shot fired again and
    again, and each pulse kicked the comparator's current out of its 10 %
    band until the end of the run (50.8 us at tt, ``startup``). The
    floating case now starts on the capacitor bank with its reset switch
    driven by the one-shot, as in the channel, and settles within 0.6 us.

37. Crossing loss of the bounded comparator
    With the bounded bias the model's effective crossing delay, the slope
    of the count charge against current between 50 nA and 200 nA, rose
    from 12.9 ns to 21.1 ns at tt and 25.3 ns at ss_cold, and the error of
    reading went from -3.33 % to -4.47 % at ss_cold (``model``). The
    extracted comparator alone at tt trips 6.4 ns before the crossing at
    0.12 mV/ns and 13.1 ns after it at 0.48 mV/ns, so about 3 mV of early
    switching sits on a lag of about 19 ns, about 9.5 ns of it in the
    first stage's resistor and 7 ns in the second stage. A smaller load
    mirror ratio shortens the 0.5 mV/ns delay by switching earlier but
    lengthens the lag (21.9 ns and 20.6 ns against 19.6 ns). Two changes
    were tried on a branch. A second-stage tail of 0.56/2 with the first
    inverter halved gave -3.87 % at ss_cold but moved ``photo_charge`` at
    ff_hot to +0.224 %, outside its 0.2 %. The inverter halved alone gave
    -4.34 % at ss_cold and -3.87 % at tt with ``photo_charge`` at +0.147 %
    at ff_hot. Neither was taken: the first misses a row, and the second
    buys 0.13 % at ss_cold for a smaller margin on ``photo_charge``.
    Cutting the first-stage resistor would attack the larger part of the
    lag but needs the resistor bars redrawn. The error of reading stays
    inside 5 % and outside the 3 % stretch.

38. A good part flagged after the bank's LSB grew
    The trim search kept a bit above 530 counts and checked its final code
    against 528 to 539, counts sized for the first bank's LSB of about six
    counts. With the plate holds the LSB became 6.03 fF at tt (8.6 counts)
    and 6.78 fF at ss_cold (8.1 counts), so the final count could land up
    to 539 and beyond, and ss_cold sample 1 of the model bench ended on
    code 9 with ``cal_fail`` high and a gain error of +1.0 %. The logic
    bench still ran its cases at the old LSB sizes (4.13, 4.9 and 5.3 fF)
    and did not see it. The search now keeps a bit above 529 and checks
    525 to 542, and the logic bench runs at 5.35, 6.03 and 6.78 fF. The
    same sample then ends on code 10 with ``cal_fail`` low and -0.73 %
    (model bench at ss_cold, 8 samples, all with ``cal_fail`` low), the
    logic bench reads 0 failures, and the truncating fault, rewritten for
    the new counts, still gives 22.

39. Calibration source placed twice in the channel
    The channel script placed the calibration source with
    ``getcell balpfm_calsrc 180``. Magic left one instance turned through
    180 degrees under a default name and a second one unturned under the
    script's name, and the script's move took only the second, so the two
    overlapped the core's wiring and Magic's check of the channel counted
    1,155 errors. The script now places the cell unturned, turns the
    selection with ``upsidedown`` and ``sideways``, and then names and moves
    it. The channel holds one instance of each block, and the errors left
    were those of the calibration source's own first drawing.

40. Ratio sigma of the drawn calibration source
    The calibration source was drawn with its units in rows around the
    output unit, dummy rows at both ends and the turnaround's stacks in a
    common-centroid order, and its extraction reads a ratio sigma of 0.41 %
    (100 samples at tt) against 0.44 % on the schematic. The kit's mismatch
    model draws each device's offsets from its own size alone, so placement
    cannot lower the simulated sigma; it only guards against gradients,
    which the models do not carry. The drawn source keeps the static mirror
    because rotation needs a step clock and a frame-half signal that the
    source's ports do not carry, and ``mirror_ratio`` stays open.

41. Whole CI run over 30 minutes
    With the drawn channel's configuration added, ``.ci/run`` on a clean
    clone took 1,727 s and then 1,907 s on the same commit's code, the
    second with 10 % more CPU time for the same work (199 and 219
    CPU-minutes). Running the core's and the channel's configurations at
    the lowest priority, so that they would fill the cores that the
    converter's configuration leaves idle, made it worse: the channel's
    three function runs waited through the whole spec phase and ended with
    the converter's faults, and the run took 2,085 s. The configurations
    run side by side at equal priority again. The converter's configuration
    alone sets the time, about 200 CPU-minutes on eight cores followed by
    its faults (4 to 5 minutes on three cores), so the margin under 30
    minutes rests on the machine's speed.

    The CPU was then cut with every check kept. The benches that simulate
    the channel on transistors solve with KLU. The two function benches
    hold 2 ns steps instead of 1 ns; at the three corners they read every
    count (``counts_read`` 0) and moved the extracted channel's conversion
    error by at most 0.02 %. The model's nominal run deals its sweep over
    four runs and gives the noise a run of its own, each calibrating with
    the same seed, so the faults phase, which reruns that bench at the
    three corners, waits less. In development runs of ``signoff sim`` side
    by side with others on the channel of commit f7fb0f2 (not kept), the
    channel's bench at tt took 244 s at 1 ns, 206 s at 2 ns and 159 s at
    2 ns with KLU, and the converter's function bench at tt 485 s at 1 ns
    with KLU and 403 s at 2 ns with KLU. The whole run then took
    1,417 s on a clean clone of commit 098d07a, timed around ``.ci/run`` by
    the shell; its converter configuration took 1,217 s for its rows and
    188 s for its faults (``runs/ci_times.txt``).
