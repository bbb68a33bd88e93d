# Design failures

Each entry is a failure met while building Iglint, with its cause and the fix that is now in the design. Every figure here is from a schematic simulation: single-block ngspice benches for the early entries, and `signoff sim signoff/iglint.toml wake --corner tt` for the wake entries. No layout exists yet.

## Follower gyrator did not fit the supply
- Seen: the planned gyrator (common-source NMOS plus NMOS source follower) put the tank node at 1.45 V with 200 uA a side at tt and 1.8 V, in a single-gyrator AC bench with ideal bias.
- Cause: the stack holds two gate-source drops (0.68 V and 0.75 V with body effect) plus the resistor drops, which leaves no room for the PMOS source and the swing at 1.62 V.
- Fix: the non-inverting transconductor is a common-gate NMOS stacked under the tank node, so one gate-source drop sets the stack. The tank node sits near 0.68 V at tt.

## Frequency fell as the current rose
- Seen: with the common-gate gate held at a fixed 1.2 V, the oscillator ran at 854 MHz at 150 uA and 615 MHz at 250 uA.
- Cause: the common-gate source (node B) moved down with current and pushed the common-source device into triode.
- Fix: the gate voltage VCG comes from a replica of the common-gate device and its resistor, so B tracks the current.

## Replica kept M1 in saturation over too small a range
- Seen: with B set by the replica current alone (B = I times a resistor), M1 sat at 90 mV drain-source at 60 uA a side and the common-gate device lost saturation near 240 uA.
- Cause: the code and fine-tune range need a 5:1 current span, and a drop proportional to current cannot hold M1's drain-source voltage near 0.2 V over it.
- Fix: a constant current IREP (40 uA) from biasgen flows in the replica's bottom resistor, so M1's drain-source voltage stays near 0.19 V at every code.

## Plain gyrator had no usable resonance
- Seen: tank Q of 0.9 to 1.3 in the AC bench, and at first no resonance at all (Zin stayed capacitive) with degeneration in M1.
- Cause: Q is about sqrt(Gm1 C_B / (Gm2 C_A)) before losses, and gds, Cgd and the resistors take most of it.
- Fix: a series resistor RF (2 kohm) from the tank node to M1's gate adds loop delay, which lifts the tank Q to 2 to 7 over the current range, and C_B is made about 6 times C_A.

## ngspice crashed on initial conditions
- Seen: ngspice 45 ended with a segmentation fault when an `.ic` line named any node of the transistor circuit.
- Cause: not found. The same line worked on the earlier circuit with ideal sources.
- Fix: no bench uses `.ic`. The start-up kick comes from faststart's precharge switches, as it does on silicon.

## Kit model refused some finger widths at the fast corner
- Seen: `Pclm = -0.0755 is not positive`, a fatal BSIM parameter check, for nfet_01v8_lvt W=4 nf=2 L=0.15 at the ff corner, which voided the run.
- Cause: some W and nf pairs (W=4 and W=6 with 2 or 4 fingers) fall in a model bin that is broken at ff.
- Fix: those devices use one finger, and every size in the design was run through an operating point at ff, ss and tt.

## Cascode reference wired upside down
- Seen: after neggm's PMOS sources got cascodes, the tank stopped oscillating at 100 uA, with the reference gate at 0.14 V.
- Cause: the cascode gate was taken from the top of the bias resistor and the main gate from the bottom, so the main PMOS sat in triode.
- Fix: the main gate takes the cascode's drain and the cascode gate the far end of the resistor, as in a self-biased cascode mirror.

## Wake cases ran the same point twice
- Seen: the wake deck gave equal figures for code 0 at 0.3 V and 0.9 V.
- Cause: ngspice's `if $case = 0_300` compares numbers, so every case whose name began with 0 matched.
- Fix: cases are numbered and each sets a name for its data file.

## Wake took 50 to 90 ns
- Seen: at tt the oscillator reached its final swing and period 51 to 93 ns after EN, and the first cut with the real bias generator left code 0 in the low band not oscillating at 160 ns.
- Cause: three slow nodes. VCG carried a 200 fF cap charged by a 6 uA replica current, so the common-gate devices turned on 10 ns after the PMOS sources and the tank kick was lost. The pair's gate bias VBN came from an 18 kohm branch at a quarter of INEG and settled with a 12 ns time constant, which showed as a slow drift of the period. The 45 kohm gate resistors restored the pair's gate DC in about 5 ns per time constant.
- Fix: VCG has 52 fF (only common mode reaches it) and is precharged by faststart during the pulse. The kick pulls TANKN low only. VBN comes from a 1 x INEG branch with 4.5 kohm, and the gate resistors are 25 kohm. Start-up at tt is now 19 to 34 ns.

## Lower gate resistors starved the low band
- Seen: with 8 kohm and then 15 kohm gate resistors the low band at code 0 and VTUNE = 0.3 V stopped oscillating or grew too slowly to settle by 160 ns.
- Cause: the resistors load the tank through the coupling caps, and the low band at the lowest current has the least excess gain.
- Fix: 25 kohm, which keeps the low band's start-up and still restores the gate DC in about 3 ns.

## Bias settling read the tank's ripple
- Seen: the wake post failed with ibias still outside 1% of final at the end of the run.
- Cause: the replica node that carries the bias current picks up a 3.6% peak-to-peak ripple from the tank's common mode at twice the oscillation frequency.
- Fix: the post judges the one-cycle mean of ibias. Its late reading on an exponential tail (about W**2/(24 tau)) is below 0.1 ns at the lowest frequency.

## Two devices shared one name in the bias generator's first netlist
- Seen: the hand-written first cut of biasgen named both the reference's sleep clamp and the IREP cascode XMRC, and ngspice gave no error.
- Cause: the IREP output was added to the netlist by hand after the block was drawn.
- Fix: the schematic names the cascode MREPC, and its netlist was compared device by device with the one that had been simulated.

## Low-band banks on the tank and gate nodes barely switched on at the slow corners
- Seen: in `make stability` (gyrator_ac with ideal bias, schematic) at ss_cold the low band's resonance jumped from 540 MHz at 45 uA to 935 MHz at 105 uA, and its tank Q fell to 0.7, while tt ran smoothly from 288 to 638 MHz.
- Cause: the switches of the banks on A and on M1's gate sat between the node and the capacitor, with their sources at the tank's DC level (0.68 to 0.76 V at ss_cold). With body effect a 1.62 V gate left them about 0.1 V of overdrive, so the bank hung on a few kohm and faded out as the tank level rose with current.
- Fix: each of those switches now sits on the capacitor's bottom plate with its source at VSS, and a weak PMOS (W=0.42 um, L=8 um) holds the idle plate at VDD in the high band. The B bank keeps its switch on the node side, because B sits near 0.2 V, and its switch was widened to 24 um. The low band at ss_cold now runs from 262 to 542 MHz over 20 to 105 uA with a tank Q of 2.1 to 4.7.

## Buffer input conductance went negative above 1.5 GHz
- Seen: the cmlbuf_stability bench (the buffer on the resonator's own impedance) read a smallest input conductance of -0.56 uS at ff_cold, -1.0 uS at ss_cold and -2.2 uS at ff_cold with high passives, between 1.5 and 2 GHz.
- Cause: the first stage's neutralising devices M3P and M3N (three fingers of 0.62 um, each with two overlaps to the in-phase output) fed back more charge than M1P's Cgd takes at that frequency.
- Fix: two fingers. The smallest input conductance from 0.1 to 3 GHz is now 2.6 to 3.9 uS at tt, ss_cold, ff_cold and ff_cold with high passives, and a kick into the tank dies away with no ringing left after 30 ns.

## Tuning points took 60 ns each
- Seen: the tuning sweep ran 1490 ns at a 5 ps step, about 10 minutes a band, and was most of the CI time.
- Cause: each point got 60 ns and was measured over its second half, which was sized for the first landing's slow settling.
- Fix: each point now gets 38 ns, the post measures its last 24 ns (at least two cycles in each half at 250 MHz) and leaves 14 ns to settle, and the step is 10 ps, which a known-answer test of the post holds to 0.5% in swing and 1e-4 in frequency at 1.6 GHz. A tuning run at tt now takes about 3 minutes.

## Amplitude control, first try: tail servo on the common-source node
- Seen: a neggm whose tail was servoed from the pair's common-source node against a replica pair (schematic, whole-circuit wake at the five corners) settled in a dead state at ss_cold, with the tail at its floor and no swing, and latched at ff_hot with one tank node at each rail.
- Cause: the common-source node rises both with swing and when the tail falls, and at ss_cold the two paths cancelled, so the servo had no gain at the start and drove the tail to its floor. At ff_hot the floor left the pair's gm above the gyrators' DC conductance through the gate bias path, and it latched.
- Fix: not kept. The detector moved off the common-source node (see the third try).

## Amplitude control, second try: peak detector with an integrator
- Seen: followers AC-coupled to the tank, a replica at lower density for the threshold, and a slow integrator on the tail (schematic neggm, extracted resonator, one-case wake runs at tt). With a wide pair on one tail the oscillator fell into a low-frequency relaxation or hopped between modes. With a pair of 12 um and source caps it oscillated at 460 MHz and about 400 mVpp in the high band, but died in the low band at code 0.
- Cause: the integrator wound up at wake, while the detector still read zero, and then cut the tail after the first overshoot until the oscillation died. Large source-degeneration caps gave the pair a second, lower resonance.
- Fix: not kept. The third try uses proportional control.

## Amplitude control, third try: integrator, then proportional loop
- Seen: in one-case wake runs at tt, ss_cold and ff_hot (schematic neggm, extracted resonator), a PI loop on the steering pair rang for 60 ns or squegged at the top code, and settled in 50 to 80 ns at code 0. A start tail proportional to INEG overshot to 1.5 Vpp at code 7. A fixed reference taken from biasgen's PMOS bias line arrived 15 ns after EN. At ss_cold the PMOS steering pair had 6 mV left across its source.
- Cause: with a start tail of 12 INEG the top code had ten times the current it needed, so the loop had to move far and its gain changed five times with CODE. The PMOS bias line of biasgen charges 150 fF from 10 uA at wake. Regular-threshold PMOS needs 1.1 V of gate drive at ss_cold and 1.62 V.
- Fix: the loop is proportional (a preamplifier with a gain of about 2.5 on the steering pair), so nothing winds up. The start current is 3 IFIX plus 0.5 INEG, where IFIX is a 20 uA sink from two devices on biasgen's NMOS reference, which is present about 3 ns after EN. The steering pair and the preamplifier's inputs are low-threshold PMOS, 32 um wide for the steering pair. The detector sits on the pair's gates, whose DC level (VBN) gives the followers' sinks headroom, and its replica follows the gates' common mode. In the wake bench at tt, ss_cold and ff_hot every case now settles, in 12 to 46 ns, and ss_cold is the slow corner because IGYR itself settles late there.

## The tank kick latched the pair
- Seen: in one-case wake runs at ss_cold (schematic neggm with the amplitude loop, extracted resonator) TANKP sat at 0.95 V and TANKN at 0.05 V for 8 ns after the pulse, the pair's gates kept 0.3 V of that difference, the detector read it as a large swing and the loop cut the tail until the oscillation died, so code 0 settled only at 60 ns.
- Cause: faststart's kick held TANKN at VSS through a 4 um switch for the whole 6 ns pulse, and the coupling caps hand the imbalance to the gates, where it decays with 25 kohm and 100 fF.
- Fix: the kick switch is W=0.42 um, L=1 um, so TANKN is only pulled below TANKP. The same case now settles its swing by 22 ns.

## Extraction took 20% off the frequency
- Seen: the core bench in the high band at tt ran at 888 MHz on the resonator's schematic and 699 MHz on its first extracted layout.
- Cause: wiring capacitance, 33 fF on each tank node, 66 fF on each B node, 28 fF on each M1 gate and 19 to 55 fF on each bank plate.
- Fix: shorter routes (risers instead of spines, shared bank tracks, R1, R2 and the B switch under M1) bring it to 748 MHz. What is left is mostly the kit's device cells themselves (MIM units carry their metal4 plate, and the transistors their inner stripes), so the MIM banks and the code plan must be re-centred on the extracted core. That is still open.

## The wake bench lost a probe after extraction
- Seen: every wake row failed with "no such vector ibias" once the resonator came from its extracted layout.
- Cause: the bench reads the replica node xres.xr, which had no label in the layout, so extraction gave it a generated name.
- Fix: the layout labels XR.

## Tuning window too short for the slowest point
- Seen: in `signoff sim signoff/iglint.toml tuning --corner tt` with eight mismatch samples (schematic neggm with the amplitude loop, extracted resonator), the first point of the low band (code 0, VTUNE = 0.3 V) failed in five samples with "no oscillation (4 cycles in the measured window, at least 2 in each half needed)".
- Cause: the point oscillated, but near 170 to 230 MHz, and a 24 ns window holds fewer than two whole cycles in each half below about 250 MHz.
- Fix: each point gets 44 ns and the post measures the last 30 ns, which holds two cycles a half down to about 140 MHz.

## Tank swing outside the gyrator's linear range, first try: high-gain error amplifier
- Seen: the last CI run put the settled tank swing at 250 to 600 mVpp, which compresses the gyrator by 7.5 to 76.8% against the 10% of the tank_linear row. The compression is worst at code 0, where one-case wake runs at tt (schematic neggm, extracted resonator) give a linear range of only 180 to 200 mVpp against 420 to 480 mVpp at codes 4 and 7.
- Cause: the proportional loop has a gain of about 2 from the detector to the steering pair, so at code 0, where the start tail is about ten times what the oscillation needs, the loop stops with a third of the steering current still in the tail. The preamplifier's low-threshold inputs sit near 0.2 V and leave its loads little headroom (design review B3), and the replica's higher density cuts the tail before any swing (B5).
- Tried: a five-transistor error amplifier (regular-threshold PMOS inputs W=8 L=1 on a mirror load, output on ME1), followers W=8 L=1 and a same-size replica whose sinks are 0.5 and 0.23 INEG, so the replica is 1.1 times less dense and the tail is fully on at zero swing, and gate resistors of L=28 on the replica's midpoint. One-case wake runs at tt (same netlists): the detector error settles to 1 to 2 mV, the compression falls from 38 to 21% (band 1, code 0, VTUNE = 0.3 V), from 53 to 31% (band 0, same point) and from 17 to 14% (band 1, code 7, VTUNE = 1.5 V), but band 0 at code 0 now settles in 39 ns instead of 23 ns. The same three cases at ss_cold settle in 22 to 73 ns with 47 to 52% compression at code 0, and at ff_hot the code 0 cases take 90 to 110 ns to settle at 210 to 233 mVpp, because the integrating loop creeps to its final tail.
- Why it is not enough: the followers' mean output rises with the square of the swing at small swings, so a threshold for 150 mVpp at code 0 is a replica density only 4% below the followers', far inside the detector's mismatch. Not kept on main. The next try must raise the detector's gain at small swings or widen the gyrator's linear range at low currents.

## Bias generator settled in 22 to 36 ns
- Seen: the biasgen block bench (`signoff sim benches/blocks.toml biasgen`, schematic biasgen into every receiving block, extracted resonator) settled its outputs within 1% in 22.2 to 35.7 ns over tt, ss_cold, ss_hot, ff_cold and ff_hot, against the plan's 15 ns. IBUF and IREP were last at every corner, and IGYR at code 0 and VTUNE = 0.3 V took 35.6 ns at ss_cold.
- Cause: the cascode gate lines VCP and VCPB are fed through RS and RB (about 18 kohm) and carry the gates of every cascode (W x L of 96 and 104 um²), so they settle with a time constant near 10 ns. While VCP falls, part of the N0 current charges it instead of flowing in SUM. The tune diode DNP also wakes from VSS on about 0.5 uA at VTUNE = 0.3 V, so the last 2.5% of IGYR arrives about 35 ns after EN.
- Tries, none kept (single-case runs of the same bench with an edited netlist):
  - Cascodes at L=0.5 with W/L held. IBUF and IREP settled in 12 to 14 ns at ss_cold, tt and ff_hot, but IGYR at code 0 still took 32.7 ns at ss_cold because of DNP.
  - A PMOS switch lifting DNP to VDD during PW as well. 29.7 ns, because the diode still ran on 0.5 uA.
  - A standing quarter unit (2.5 uA) into DNP as well, taken back out by an equal copy into SUM. Worst 16.1 ns at ss_cold and 9 to 14 ns at tt and ff_hot, but the DC bench (`biasgen_mismatch --samples 0`) moved IGYR at code 0 by +1.8% at tt and +4.9% at ff_hot. About half came from the shorter cascodes, whose lower output resistance lets the SUM side and the 0.45 to 0.95 V loads differ. The other half came from the cancelling copy, whose cascode has almost no drain-source voltage at ff_hot, where SUM sits 0.43 V below VDD. What kept ss_cold at 16 ns was the tune reference XN2, which rises only with the PMOS bias line and turns MNR on before the offset mirror (BT) follows.
  - Larger precharge caps on SUM, VCP, PB and VCPB changed nothing, and a precharge cap on XN2 gained only 0.6 ns.
- Second round of tries, none kept (single-case runs of the same bench and of the DC bench with an edited netlist, schematic biasgen):
  - Self-cascoded mirrors, with every cascode gate on SUM or PB and standard-threshold mirror devices, removed both lines but moved IGYR by -1.4 to -4.3% and IREP by up to -3.8% in the DC bench.
  - Cascodes at half and quarter width with L=1 cut the line capacitance but moved IGYR at code 0 by +2.6% and +7.3% at ff_hot. MMSC and MPB0 sit at the edge of saturation there (the SUM side cascode has 0.16 V against a saturation voltage of 0.19 V), so the static currents follow every change of the cascode operating point. The same holds for MKN, whose drain is VCP, so a different VCP level moves N0 (RS at L=16 or 24 moved IGYR by up to 0.6%).
  - An NMOS source follower from SUM to VCP put the line 0.7 V below SUM at ss_cold, far under its running level, and IGYR took 41 ns.
  - Unity-gain amplifiers on the lines with the lines held at VDD in sleep: the amplifier's tail node is pinned near VDD while its output is high, so the lines waited for PB and IGYR took 43 ns at ss_cold. With the lines held at VSS in sleep, the falling cascode sources coupled them to -0.3 V and ss_cold took 44 to 51 ns.
  - During PW, a transmission gate from each line to its RS or RB reference, or a PMOS follower pulling the line toward the reference, moved the line too little, because the reference itself has only the 20 uA behind it.
  - A strong PB pull-down during PW (L=0.3) overshot XN2 to 1.34 V and IREP to twice its value, so ss_cold stayed at 16 ns. A pull-down on SUM gained nothing once the lines moved.
  - An eight-unit amplifier tail brought ff_hot to 13.6 ns but ss_cold to 16.1 ns, and a smaller CR left IREF lower after PW and cost about 3 ns at ss_cold and ff_hot.
- Fix: RS and RB now set only the references VCPR and VCPBR, which also hold the drains of MKN and MKP at their old level. A unity-gain amplifier (PMOS pair on a four-unit PB tail) drives each cascode line from its reference, so the line capacitance no longer takes current from SUM or PB. During PW both lines are pulled to LK, a PMOS and an NMOS gate drop below VDD, PB is pulled down through a long switch (MBD), BT through MTDL, and XN2 is lifted through MXS, so the tune pair starts with its offset mirror already on. A standing quarter unit (MTQ) keeps DNP awake and an equal copy into DT (MTQC) takes it back out before SUM. The block bench (`signoff sim benches/blocks.toml biasgen`, schematic biasgen, extracted resonator) now settles within 9.5 ns at tt, 13.0 ns at ss_cold, 12.3 ns at ss_hot, 10.0 ns at ff_cold and 14.4 ns at ff_hot, the last set by IGYR at code 0 and IBUF. The DC bench (`biasgen_mismatch --samples 0`) moves IGYR by at most +0.19% at tt, +0.36% at ss_cold and +0.40% at ff_hot, most of it at code 0 from the mismatch of Vds between MTQ and MTQC.
- Still open: ff_hot keeps only 0.6 ns of margin. LK tracks the lines' level within about 0.3 V only, and PW is shorter at ff_hot, so the lines finish on the amplifiers' 40 uA tails there. The crossings (same bench, band 1) take 17.8 ns at ss_cold_lowrc, 18.8 ns at ss_hot_lowrc, 23.8 ns at ff_cold_highrc and 21.3 ns at ff_hot_lowv_highrc, against 33.5, 33.4, 21.3 and 30.1 ns before. At the two fast crossings IGYR at code 0 is last, because the tune pair still starts late there. Sleep current at ff_hot rose from 0.52 to 0.76 uA (`signoff sim signoff/iglint.toml sleep --corner ff_hot --samples 0`), under the 1 uA limit but over the plan's 0.5 uA, mostly from the amplifiers' input and mirror devices, which see the whole supply in sleep. In the whole circuit (`wake --samples 0` at ss_cold, tt and ff_hot, schematic neggm, extracted resonator) bias_settle fell from 42.9 to 27.9 ns at ss_cold band 0, but startup at ss_cold band 1, code 0 and VTUNE = 0.3 V stays at 46.8 ns with 77% tank compression, so the amplitude loop, not IGYR, sets it now. The wake's bias figure is the replica voltage inside the resonator, which overshoots to 1.9 times its final value about 13 ns after EN and needs another 15 ns to settle, while IREP itself settles in 13 ns.

## Drawn neggm slowed the wake at code 0
- Seen: in one-case runs of the wake deck (tt, extracted resonator) with neggm simulated from its first drawing (no filter, 20.5 fF on each of GA and GB, of which 5 fF is the coupling cap's own fringe to its tank node), the high band at code 0 and VTUNE = 0.3 V settled in 49.5 ns against 19.9 ns with neggm's schematic.
- Cause: at code 0 the amplitude loop cuts the tail after the kick's first burst and the swing falls to a few mV, so the settling time is mostly the regrowth, which is slow where the excess gain is small. Every load on the pair's gates, the tank and the loop's nodes slows it. Adding 5 fF to each gate of the schematic neggm costs 4.3 ns there. The layout's own devices (split fingers, shared drains) with no wiring capacitance at all give 22.4 ns.
- Fix: partly. The pair sits against the gate channel, the followers against it from below, the gate-bias chains put their GA heads side by side next to the centre, and TAIL runs above the gate tracks. That brings the gate nodes to 17.8 and 17.3 fF. In `signoff sim signoff/iglint.toml wake --corner tt` the ten cases now take 17.6 to 45.7 ns, against 16.2 to 24.5 ns with the schematic neggm, and code 0 is still the slow point in both bands. The start-up after the kick has to be made less sensitive in the loop itself, which is still open. The core bench settles in 13.9 to 27.5 ns at the five corners (`signoff run signoff/iglint_core.toml`).

## Kick released before the tail was on
- Seen: with neggm simulated from its drawing, band 1 at code 0 and VTUNE = 0.3 V settled in 45.7 ns at tt (`signoff sim signoff/iglint.toml wake --corner tt`). One-case runs of the wake deck at ff_hot took 50 to 85 ns at code 0, and band 1 at VTUNE = 0.3 V did not oscillate at all (0.3 mVpp at 160 ns).
- Cause: faststart released the kick about 6 ns after EN, but neggm's tail came on only about 10 ns after EN. IFIX arrives about 4 ns after EN, and ES and NC then take about 4 ns more, because the steering pair's sources and MT's gates hang on them. By then the kick's ring had fallen to about 1 mV. While VBN rose during the pulse, the replica's gate, taken from the gates' midpoint through 45 kohm, lagged the gates, so VREF sat 50 to 70 mV under VDET and the loop held ME1 at a small share. At ff_hot in band 1 at code 0 the excess gain is barely above one, so growth from 1 mV outlasts the run.
- Fix: faststart's C2 is 5 x 5 um, so its pulse lasts about 12 ns at tt and the kick is released with the tail on, and MKN has L = 0.5 um for a larger step. MDR takes its gate from VBN, so it leads the gates at wake instead of lagging them, and RMA and RMB are gone, which also takes their load off the gates. In `signoff sim signoff/iglint.toml wake --samples 0` (extracted resonator and neggm) the ten cases now take 18.8 to 29.5 ns at tt, 13.4 to 18.9 ns at ff_hot and 14.0 to 22.2 ns at ff_cold, and every case oscillates. The slow corners lost time instead (see the entry on the longer pulse).

## Start-up tries that were not kept
Each was a one-case run of the wake deck with an edited copy of neggm's extracted netlist, at tt unless named.
- A replica at lower density (MRS from 2.4 to 1.2 um), so that the tail starts fully on. Band 1 and band 0 at code 0 and VTUNE = 0.3 V took 44.6 and 48.9 ns (45.7 and 42.2 before), and the tank swing rose to 480 and 540 mVpp (37 and 70% compression), because the tail still came on after the kick had died, and the loop is too weak at code 0 to pull a larger start tail back.
- A standing 10 uA into NC from IFIX (a W = 2 um copy). Same result, 42.5 and 44.9 ns at 490 and 550 mVpp.
- Returns set by a pair replica (W = 2.67 um, L = 0.15 um, gate on VBN) stacked on MNP, so that they follow the real tail while MT is in triode (design review B2). Band 1 at code 0 ran at 445 instead of 487 MHz and settled in 43.5 ns. With the VBN replica and the longer pulse added it still took 40.6 ns at tt, 49.3 ns at ss_cold and 73.7 ns at ff_hot.
- A separate longer pulse for the kick alone, with the precharge pulse at its first length. Band 1 at code 0 and VTUNE = 0.9 V took 33.0 ns at tt, and the band 1 code 0 cases took 47.4 and 43.2 ns at ss_cold.
- The VBN replica alone, with the first pulse. Code 0 took 27.3 ns at tt, but at ff_hot band 1 at VTUNE = 0.3 V grew with a time constant near 50 ns and had not settled by 160 ns.
- A pulse twice as long again (C2 7 x 7 um) gained nothing over 5 x 5 um and made bias_settle 3 to 4 ns later.

## Longer pulse delayed the bias line at the slow corners
- Seen: with the longer faststart pulse, `signoff sim signoff/iglint.toml wake --samples 0` put band 1 at code 0 at 44.9 ns (VTUNE = 0.3 V) and 37.1 ns (0.9 V) at ss_cold, against 26.7 and 23.8 ns before (one-case runs of the same deck on the earlier core), and band 1 at code 7 and VTUNE = 0.9 V at 30.0 ns at ss_hot, against 20.3 ns. Band 0 at code 0 and VTUNE = 0.3 V at ss_hot went the other way, from 40.9 to 32.9 ns.
- Cause: the pulse also pulls PBIAS, and at the slow corners it now lasts about 20 ns, so the resonator's bias current overshoots and recovers later (bias_settle 29.8 ns against 16.5 ns in the ss_hot case). The swing is settled by about 25 ns after EN in these cases, and the period then follows the bias line, 2 to 3% off for some 10 ns. Before, the swing grew slowly enough to arrive after the bias line.
- Fix: open. A kick pulse of its own with the precharge pulse at its first length did not help (see the tries above), because the faster start then overshoots the swing while IGYR is still creeping. The bias generator's own settling (22 to 43 ns against the plan's 15 ns) is the larger part, and the PBIAS pull may have to end before the kick once that is fixed.

## Coverage could not be centred with the MIMs alone
- Seen: `signoff sim signoff/iglint.toml tuning --corner ss_hot,ff_cold --samples 0` on the drawn core (extracted resonator and neggm, schematic biasgen, commit 3bbeb14) gave the high band 367 to 763 MHz at ss_hot and 663 to 1167 MHz at ff_cold, and the low band 198 to 413 and 362 to 671 MHz. The top at ss_hot over the bottom at ff_cold was 1.15 in the high band and 1.14 in the low band, against 1.27 and 1.32 for 8% beyond every edge, so no shift of a whole band could meet both of its edges.
- Cause: the code plan (20 to 105 uA of IGYR) spans a factor of 2.1 in frequency at ss_hot but only 1.8 at ff_cold, and code 0 runs 1.8 times faster at ff_cold than at ss_hot. The tank swing is 1.0 to 1.15 Vpp at ss_hot and compresses the gyrator there.
- Fix: the span was widened at the top. Without the MIMs on A and on M1's gate the top at ss_hot rises more than the bottom at ff_cold (31% against 17% in the high band, in single-point runs of the tuning deck with one code and VTUNE held for 110 ns). The DAC's code units are 15 uA instead of 10 uA over the same 20 uA offset, and the tune mirror is doubled, so code 7 at 1.5 V draws 159 uA at ss_hot while code 0 at 0.3 V stays at 22 to 24 uA. The B units (7.45 um) and the B bank's units (8.5 um) then centre the two bands. In `signoff sim signoff/iglint.toml tuning --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` (commit 5c09da4, extracted core) the bands reach:

| Band | Lowest, ff_cold, MHz | Highest, ss_hot, MHz | Margin below | Margin above | Least overlap |
|---|---|---|---|---|---|
| Low | 371.1 | 487.3 | 7.8% | 8.3% | 1.55% (ss_hot, codes 6 and 7) |
| High | 745.3 | 1065.0 | 15.4% | 14.5% | 1.64% (ss_hot, codes 6 and 7) |

The run current at tt peaks at 2.86 mA (high band, code 7, VTUNE = 1.5 V). The low band's bottom is still 0.8% short of the 8% target, because code 0 at ss_hot runs at 203 MHz and a lower offset would take it below what the tuning post can measure.

## Frequency-plan tries that were not kept
Figures are from single-point runs of the tuning deck on the extracted core unless a bench is named.
- A lower offset (MA at 3 um, 15 uA): with the MIMs still in place the high band at ff_cold, code 0 and VTUNE = 0.3 V no longer started, and its swing decayed to 0.03 mV by 110 ns. Without the MIMs it started, but the low band at ss_hot and code 0 ran at 178 MHz, where the tuning post's 30 ns window holds only two rising edges in a half and gave no value (`signoff sim signoff/iglint.toml tuning --corner ss_hot,ff_cold --samples 0`). The offset stays at 20 uA, and that point now runs at 201 MHz.
- Two B units instead of four, or no MIM on M1's gate alone: the same ff_cold point did not start, because the tank Q at low current fell.
- 15 uA code units with the tune mirror unchanged: codes 6 and 7 at ss_hot overlapped by 0.85% (low band) and 0.88% (high band), against 1%.
- RF kept at 2 kohm without the MIM on A: tank_q of the high band at ss_cold rose to 24.7 at 105 uA and 27.6 at 140 uA (`signoff sim signoff/iglint.toml gyrator_ac`, extracted resonator), against 12.8 and 15.0 on commit 3bbeb14.
- RF at 1.7 kohm: tank_q at ss_cold came back to 12.7 and 14.1, but in the five-corner tuning run the first point at ff_hot (code 0, VTUNE = 0.3 V) moved 0.51% (low band) and 0.87% (high band) between the halves of its window, against 0.5%, so ff_hot gave no value. In a single-point run of the low band the swing had settled by 50 ns, and the frequency still fell from 368 to 340 MHz between 40 and 70 ns while the amplitude loop settled. A longer RF, and so a higher Q at low current, holds the frequency: at 1.8 kohm tank_q at ss_cold is 17.4 at 105 uA and 19.6 at 140 uA.
- First layout without the MIMs: DRC failed on metal2 spacing (m2.2), because the gate bank's riser fell 0.34 um from the KGN strap of MSGN. The riser now sits between the tank bank and its switch.

## Wake conditions
Figures are from the wake bench on the extracted core in the CI run of commit 81a96e2, and the sweeps behind the limits are described in that commit's message.
- Second wake too soon: in band 0 at code 1 and VTUNE = 1.5 V a wake after 5 ns of sleep settled in 41.5 ns at ss_hot and 40.5 ns at ss_cold. faststart's delay nodes D1 and D2 reset through long devices during the sleep, and at ss they need about 15 ns before the enable pulse fires in full, so the tank got no kick and VCG and PCAS no precharge. The design is unchanged, and the EN row of the README asks for 15 ns of sleep, after which the same wake settles in 30.2 and 29.2 ns.
- BAND raised with EN: the high band's bank nodes charge through weak pull-ups (L = 8 um), so a change from 0 to 1 made with EN did not settle within 115 ns at ss in the sweep. The design is unchanged, and the BAND row asks for BAND to be set 200 ns before EN rises, after which band 1 settles in 29.1 ns at ss_hot and 22.6 ns at ss_cold.
