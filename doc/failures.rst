Design failures
===============

Each entry is a failure met while the first loop was brought up, with its cause and the fix that went into the circuit or the bench. They are kept so that the same trap is not walked into twice.

Oscillator and bank
-------------------

Bank slices sized with m on a subcircuit
   The first core oscillated at 14 GHz instead of 6.4 GHz. Each bank bit was one slice subcircuit instanced with ``m=2^k``, and an AC drive on one slice then read 5.3 fF at m=1 and at m=64. Each bit is now sized by its own plate width, with ``m`` only on the slice's switches and pull resistors, so the switch junctions and resistor edges scale with the weight. A later AC check of 10 by 10 um ``cap_cmim`` at tt did not repeat the failure: ``m=16`` on the kit instance, on a wrapper subcircuit and on a slice nested two levels deep each gave exactly 16 times 151.6 fF. The filter's C1 uses ``m=16`` on its ``cap_cmim`` instance. The cause of the first reading was not found.

Core starved at 2 mA
   With the NMOS gate at 0.75 V the stack ran 2 mA and did not start. The lv NMOS needs about 0.85 V of gate bias for 5 mA with 10 ohm of degeneration, and a 96 um PMOS took 0.67 V of the supply. The PMOS was widened to 150 um, Rs1 and Rs2 were cut to about 10 ohm, and vbn now comes from a replica running 155 uA.

Slow plate bias after a carry
   The first vco bench run read a band 590 MHz wide at code 32. After the 31 to 32 carry the MSB plates settled through 10 kohm against 300 fF (3 ns), so the first 5 ns slot was measured on a moving bank. The pull resistors now scale as 16 kohm divided by the bit weight, which gives every bit the same RC, and the bench measures each slot after 3 ns.

Odd codes short of an LSB
   Band_overlap came out at 26 % because every even-to-odd step was about 14 MHz and every odd-to-even step about 30 MHz. The LSB slice carried relatively more switch junction (one finger has two outer diffusions), more plate-resistor edge capacitance and more MIM edge capacitance than the larger bits, so its on-to-off change was 20 % short. Each bit is now built from whole unit switches (``m`` on the transistor and the pull resistors) and its plate width is corrected for the kit's 40 aF/um MIM edge term. The measured slice weights are 2.92, 5.83 and 93.3 fF for bits 0, 1 and 5.

Tank amplitudes unequal
   tank_a swung 1.23 to 1.33 times tank_b over the three corners (short runs of the first core with the vco bench's loads). tank_b carried the PMOS gate through its 600 fF coupling cap and the detector's follower, so its single-ended load was the larger one, and gm1·Rs1 was 0.181 against gm2·Rs2 0.144 at tt. Setting Rs2 for equal products alone moved the ratio by less than 0.01. The loads were evened instead: a dummy of the follower input on tank_a (same coupling cap, bias resistor and device, source at vdd), Ccp cut to 450 fF and Ccn raised to 360 fF, which also moves drive from the PMOS to the NMOS side, and a balance MIM on tank_a. Rs2 went to 8.2 ohm for equal products (0.181 and 0.179 at tt, and 0.192 and 0.186 once the varactor bias below drew its current through vbn).

Drawn core heavier than its wire estimate
   With Cfix cut for the schematic's 20 fF a node of tank-bus estimate, the schematic's top edge at ss_125C_1v14 was 6.887 GHz, but the first extracted core reached only 6.560 GHz at the same Cfix. The drawn buses run about 225 um beside a 180 um bank instead of 100 um, and the plate wiring of 67 unit strips adds to it. Cfix was cut again, from 7.1 to 6.3 um wide, on the extracted core's figures, and the balance MIM cut from 8 to 6.6 um, because extraction had also made tank_a the heavier node.

Varactor step off the window
   On the extracted core at ff_m40C_1v26 the model's cold starts took up to 48 us and a preset start 2.15 us. The varactor gates sat at vdd, so the C-V step lay near 0.85 V: from vmid the oscillator could fall only 11 MHz (ff, code 41) before the curve went flat, less than one LSB, and a found code one LSB fast could not lock at all, which ran the 2.5 us time-out and a second search. Biasing the gates at vbn moved the step to about 0.45 V, which left only 7 MHz of headroom upward from a lock point one LSB slow at tt. The gates now sit halfway between vdd and vbn (two 20 kohm resistors a side), which leaves 24 to 46 MHz each way from vmid at the three corners.

Extracted core 2.5 times slower
   Magic extracts every finger and every bank unit as its own device (371 pieces), and the vco bench ran past its 25-minute ngspice time-out. ``layout/merge.py`` merges pieces with the same nets and size into one instance with ``m``, keeping every extracted capacitor, which reads the same frequencies and amplitudes to four digits at the speed of the schematic.

First time step of the extracted core at ff
   At ff_m40C_1v26 the vco bench on the extracted core stopped at its first time step ("timestep too small" at vbn, then at the replica's source). It failed with the bias off in the operating point and again with it on, whenever the sweep opened at 0.35 V, and neither 1 Gohm shunts, gear integration nor a pull-down on vbn helped. Opening at 0.85 V, the deck runs. The vco bench now starts with the bias on and a kick, as the fit decks do, and opens each even code at 0.85 V.

Layout
------

Tank node on a cap tab
   LVS found tank_a shorted to vss because the Metal5 tab of the balance MIM overlapped the Metal5 pad of tank_a's via stack to TopMetal1. The cap tabs moved to each cap's left edge.

Design rules of the first drawing
   The kit's deck flagged the buried layer of an ntap within 1.5 um of the one it generates from a driver's NWell (NBL.b), bare intermediate pads of the kit's via stacks (M2.d, M3.d), a switch column more than 20 um from a substrate tie (LU.b), TopMetal1 notches under 1.64 um between cap plates and the tank bus (TM1.b), and thin pSD slivers between new ptaps and the pull resistors (pSD.a, pSD.b). The tap moved 0.9 um up, pads of 0.4 um were added at each via, ptaps went in every fourth strip on two vss columns, each side got one TopMetal1 plate, and one pSD rectangle joins the taps to the resistors.

Second pair of varactor bias resistors
   The first placement of the two new resistors put their Metal3 stubs on the same x as the old ones' and next to the right rail, which shorted vbn to vdd and then vdd to vss. They now sit 4 um to the left and 3 um to the right of the old pair, on their own lane.

Concurrent layout builds
   Two builds at once failed in the kit's PCell library, which preprocesses its modules into the temp folder under fixed names and deletes them after import. The layout script gives each run its own temp folder.

Development loop
----------------

Start-up too slow at ss
   At ss, 125 C the first vco bench slots read no oscillation. The bias start-up pulled its core through a 0.3/4 um PMOS and took 9 ns, and with 10 ohm of degeneration and 290 fF of PMOS coupling the core had little start-up margin hot. The start-up device is now 0.5/1 um (3 ns), the degeneration about 6 ohm and the PMOS coupling 600 fF, and the bench starts every run from the bias enable.

Detector into an ideal source
   The loop bench's own VCO runs stopped at 43 ns with "timestep too small" on the source that held the detector output. The pump's switched mirrors into a zero-impedance node made the step collapse. The detector now drives a filter-like load (2.6 kohm and 1.2 pF to 0.6 V), as it does in the loop.

Operating point of the whole deck
   With the behavioural stand-ins and at some corners the operating point failed (gmin and source stepping both failed), and ngspice started the transient with vtune at 0.45 V instead of the preset, far outside the detector's pull-in range. Shunts of 1 Tohm on every node let the operating point converge at all three corners.

Loop run over its CPU budget
   At 4 ps steps the whole deck took 3.2 Newton iterations a step at about 5 ms each, so 700 ns would have cost about 54 CPU-minutes and the first tt run timed out at 40 minutes. The run now uses 6 ps steps with reltol 2e-3 and the presets from VCO runs at the same step, and takes 36 to 39 minutes in CI. It is still over the 25-minute budget.

Reference placed 115 degrees late
   The first behavioural loop run started 174 degrees from its lock point instead of 60. The bench measured the reference buffer's delay from the 50 % point of ref_in but placed the start of the source's 100 ps edge, so every start was 50 ps (115 degrees) late. The delay is now taken from the start of the source edge.

Wrong preset for the behavioural VCO
   The behavioural loop slipped for 300 ns from a 10 MHz error. The preset ignored the two tracking units that the loop deck switches on (half an LSB). Presets now come from a VCO run with the same tracking code as the loop deck.

Clock path
----------

Vcobuf with a tail
   At ss, 125 C and 1.14 V the 16 um pair needs about 0.75 V of Vgs for 1.25 mA, so with the gates biased at 0.75 V the tail sat at 55 mV in triode and the buffer carried under 1 mA. The tail was dropped and each side of the pair now mirrors the bias diode through its gate resistor (pseudo-differential). Everything behind it is AC-coupled, so its output common mode does not matter.

Div2 with tailed latches on a DC-coupled clock
   The clock pair, data pair and tail do not fit under 1.14 V with Vgs of 0.7 V or more. The clock switches were made tail-less, AC-coupled and biased as mirrors of the reference.

Div2 latches at 370 ohm and about 0.4 mA a branch never divided
   The hold pair gain was near 1 and the latch outputs moved only in common mode. Raising the loads to 610 ohm gave a latch gain near 2 and the divider then worked from 5.8 to 7.0 GHz at 0.30 V of tank swing.

Divider that never started
   A perfectly symmetric CML divider started at its symmetric operating point and stayed there in simulation. One master load is now 5 % longer than its partner to break the symmetry.

Outbuf as a chain of inverters
   A chain of self-biased inverters (also with extra stages) stayed stuck high or low at ss. In this process an inverter biased near its trip point has a gain of about 1 at 6.5 GHz with a fanout of 2, and its slew at ss limits a 0.5 V input to about 0.5 V of output. Stage outputs also drifted below the next trip point, because the 2.5x PMOS was too weak at ss. Two CML amplifiers (tail-less, AC-coupled) now bring the swing to about 0.8 V, and a single self-biased output inverter with a 2.2x PMOS drives the 50 fF load.

Outbuf with cross-coupled keepers between the two inverter paths
   Small keepers did not help and keepers above about a quarter of the driver latched at ss and froze both outputs. They were removed.

Outbuf with a resistor-loaded NMOS output stage (no PMOS)
   The output swung only 0.2 to 0.4 V into 50 fF because the AC-coupled gate swing was too small. Dropped.

Outbuf first stage in triode, and short of swing at ss with passives at bcs
   The bias start-up leak let the outbuf branch carry up to 84 uA, and the first amplifier (16 um, 16x mirror, 820 ohm load) then dropped so much across its load that it sat in triode: Vds 0.19 to 0.26 V against Vdsat 0.27 to 0.31 V at tt, ss_125C_1v14 and ss_m40C_1v14 (operating point with 84 uA into ibias). Two amplifiers also could not swing clk_out past 20 and 80 % of vdd at ss_125C_1v14 with the passives at bcs (24 to 76 % at 6.4 GHz, 28 to 72 % at 7.0 GHz). Each stage was held back by the next stage's input capacitance, and the 60 fF input coupling lost about a third of the CML swing. Shorter loads alone cost swing, and a wider second stage or a larger output inverter stopped near 20 to 80 % at 7 GHz for 1.5 mA more. Fix: three tail-less amplifiers (12, 12 and 16 um, loads of 660, 660 and 490 ohm) behind 290 fF couplings. At every corner and crossing each amplifier keeps Vds at least 0.12 V above Vdsat with 84 uA and 0.39 V with 50 uA, and at that crossing clk_out swings 12 to 88 % at 6.4 GHz and 18 to 83 % at 7.0 GHz (clock-path development deck). outbuf draws about 2 mA more, 7.2 mA at tt.

Clock chain operating point
   The chain operating point at tt and ff did not converge (gmin and source stepping both failed) once div2 drove divtspc with a clk_div2 that rests at mid-rail, because all six TSPC stages then sit in their high-gain analog state. The second inverter of the div2 output chain now has a slightly narrower NMOS, so clk_div2 rests low at DC and the operating point converges at all three corners. The duty cost is about 2 % at ss.

Div2 at ss with 0.22 V of tank swing
   Div2 at ss with 0.22 V of tank swing miscounted at 5.8, 6.4 and 7.0 GHz (div32 came out near input/32.75 and clk_div2 duty near 30 %). The clock coupling caps (80 fF against about 40 fF of switch gates) lost a third of the clock, and with 500 ohm loads the latch did not regenerate at all at ss. The caps went to 150 fF and the loads to 680 ohm, and the divider then counted exactly at all three frequencies.

Div2 free-running too fast at ss with passives at bcs
   At ss_125C_1v14 with resistors and MIM at bcs (make crossings) the chain gave no div128 edge with 0.3 V of tank drive, and at ff_125C_1v14 it miscounted at 0.22 V. Without a strong clock the tail-less latch pair runs as an oscillator that the clock has to lock, and it ran free at 5.0 to 5.9 GHz there, too far above the 2.9 to 3.55 GHz it must give, so clk_div2 rose only once every 5.5 input cycles. Fix: 60 fF of MIM on each master output, which brings the free-running frequency to 3.2 to 4.1 GHz at the seven corners and crossings. The chain then counts at 0.20 V of drive at that crossing (0.15 V elsewhere), and the divider delay grows by 3 to 24 ps. 30 fF on all four latch nodes cut the slave's swing, so the CML to CMOS stage stuck low at ss_m40C_1v14 and 7.1 GHz, and 18 fF on all four still missed at 5.8 GHz and 0.2 V.


Detector, reference buffer and filter
-------------------------------------

Sspd NMOS pair without headroom
   An NMOS input pair on the held voltage had no tail headroom. The follower sits at vdd minus one Vgs (0.47 V at tt with a 16 um follower), which left 15 mV across the tails, and the pump gave almost no current. Fixed with a degenerated PMOS pair, whose sources sit near 0.85 V.

Sspd follower amplitude
   The follower amplitude stays near 0.19 V peak for a 0.35 V peak tank, not 0.30 V. The source follower loses about 0.82 to body effect and output conductance at L = 0.13 um and about 0.8 more at 6.4 GHz, and a wider follower or a bigger coupling cap pushes the tank load past 15 fF (40 um follower gave 31 fF). A PMOS follower with its own well did no better because its drain junction loads the output. The pump gm was raised (mirror ratio 3, 5.7 kohm degeneration) to keep Kpd near 30 uA/rad.

Sspd transmission-gate sampler
   A CMOS transmission gate sampler gave 29 mV between the held and the replica voltage with no tank signal (about 9 uA of pump offset). The PMOS half hardly conducts at the 0.47 V follower level, its gate and the late NAND-driven NMOS gate kicked the follower output while the switch was still closing, and the held node took the kicked level. Fixed with NMOS-only switches on a dedicated inverter and half-size dummies clocked one inverter later, which brought the difference to 6 mV.

Sspd replica kicking the mean
   With the replica fed from the 0.5 pF mean node the replica switch kicked the mean by 14 mV. The mean cap was raised to 2 pF with 5 kohm.

Refbuf edges
   Four inverter stages (fanout 3 to 4) gave 38 ps edges at ss_125C_1v14 into 40 fF plus wire. Six stages with a fanout near 2 at the end give 27 ps.

Lpf loop switch
   A 10/20 um loop transmission gate was 456 ohm at 0.6 V (tt), because both devices are weak at mid-rail on 1.2 V. It is 40/80 um now.

Sspd pump gain
   With an 8 kohm degeneration and a mirror ratio of 2 the pump gave 17 uA/rad at tt and 11 uA/rad at ss_125C_1v14. The 4 um PMOS pair was not in weak inversion and its 4 um tails sat in triode (0.21 V across them, 0.25 to 0.29 V needed). Pair and tails were widened to 8 um, the degeneration cut to 4.2 kohm and the output mirror set to 4, which gives 29 uA/rad at tt. Kpd still moves from 20 (ss_125C_1v14) to 38 uA/rad (ff_m40C_1v26).

Sspd and lpf development decks at ff
   At ff_m40C_1v26 the transient operating point failed ("trouble with node ibias") although a plain op converged. A 1 Tohm rshunt option fixes it and adds about 1 pA a node.

Lpf development deck
   The lock-phase search first measured the reference edge at 34 ns, before the refbuf input coupling had settled, and landed 22 degrees off. The reference run now runs as long as the measured run.


Sspd mirrors at 2/1 um
   Enlarged to 2/1 um for matching, the detector's NMOS mirrors no longer settled within the 2.5 ns pump window at ss and Kpd fell 5.1 %, which the bandwidth row's low end could not spare. They are 1.5/0.75 um, which keeps Kpd within 1.1 % at every corner.

Pd bench, detector runs from the operating point
   The follower's mean (5 kohm, 2 pF) takes about 40 ns to settle from an operating point where the tank does not swing, so a cold detector run read a biased net charge and the search overshot. A sine that starts mid-swing also stepped the follower's input coupling by about 0.14 V. Every run now starts from the state in which the last one ended, with both follower-mean nodes moved onto the follower's own mean, and the tank sine starts at its mean.

Pd bench, ripple read off lock
   The ripple on vtune changes by several mV for 20 fC of net charge a period, so a run slightly off lock misread it, and at ff the nominal slope guess put zero charge 2.9 ps outside the runs. The offset and the ripple are now read at zero net charge on the line through the last two runs, which are aimed with their own measured slope.

Detector loading the tank in track only
   The transistor run's locked cycles at tt showed 2.3 to 2.4 mrad of 200 MHz phase modulation on tank_b (about -58.5 dBc), against -66.6 dBc from the pd bench. With vtune held the modulation was still 1.63 mrad, and it fell to 0.06 mrad with the detector's reference input tied low, while holding the dividers and the helper's clock changed nothing. Cause: while the sampler tracks, the hold node loads the follower, and the follower's input then takes 0.37 fF and 15.5 uS more from tank_b than while it holds (AC at the operating point, tt), so the oscillator runs about 0.5 MHz slow in every track half. The pd bench drives tank_b from an ideal source, which cannot show it. Fix: a copy of the sampler switch parks the follower on 13 fF of MIM while the sampler holds, which brings the difference to at most 0.032 fF and 0.53 uS at five corners (``sspd_load`` development deck). The loop's spur at tt fell to -69.7 dBc with a fifth-order drift fit, below the pd bench's -66.5 dBc.

Frequency helper and window comparator
--------------------------------------

Fll, dead-zone ramp through a stacked switch
   The ramp PMOS sat below two series switch PMOS of 2 um, whose drop took about 80 mV off its Vsg, so the ramp ran at half the mirrored current and the zone came out near 1 ns. Fix: 6 um switches and a shorter ramp source (4/0.25 um).

Fll, 4-input kit NAND on the pump switch
   Sg13g2_nand4_1 took 0.3 ns to pull a 6 um PMOS switch gate, and the ramp input on the stacked NMOS tripped near 0.8 V. Fix: a skewed inverter as the ramp threshold and custom gates sized for the switch.

Fll, pump switch too small
   A 6 um PMOS switch dropped 0.47 V at 670 uA and pushed the 800 uA source into triode at cp_out 0.6 V. Fix: 16 um switch.

Fll, activity flag read from the held ramp
   The ramp kept charging for about 0.15 ns after div32 rose (slow FF edge on the switch gate plus charge from the internal stack node), so the flag tripped at 0.2 ns while the pump started at 0.5 ns. A flag narrower than the pump zone can hold fll_active high with no pump drive. Fix: the flag is set from the same NAND (ramp above threshold and the other output still low) that drives the pump, and the ramp is cleared hard by the other output.

Fll, pump stopped through the ramp
   With the ramp cleared by the other output and no direct term in the switch gate, the turn-off path (clear, skewed inverter rising, gate) lagged by 0.35 ns and every pump pulse had a 0.2 ns minimum width. Fix: the other output (dnb, upb) gates the pump directly.

Wincmp, no hysteresis on the NMOS comparator
   With 1 um PMOS loads the load nodes sat at 0.6 V and the NMOS pair at 0.85 V input was out of saturation, so the cross-coupled loads never regenerated (0.2 mV hysteresis). Fix: 4 um loads for a lower Vsg and a wider input pair.

Fll, one-sided dead zone
   The DN decision NAND was an sg13g2_nand2_2 on upb while the UP one was a nand2_1 on dnb. The extra load slowed upb, which started the UP ramp late and stopped the DN pump late, so the UP edge sat 0.05 ns beyond the DN edge at ss (0.57 against 0.52 ns). Fix: the same nand2_1 on both sides.

Fll, dead zone set mostly by logic delay
   Ramp start, two threshold inverters and the decision gate make up about 0.3 ns of the 0.44 ns zone at tt, so the edges move from 0.34 ns (ff, -40 C) to 0.55 ns (ss, 125 C), and more ramp current hardly moves them. Not fixed. A matched delay in the stop path with a longer ramp would make the zone mostly C/I.


Helper minimum pulse and far zone
---------------------------------

Fll, charge grew over 80 ps at the edge
   Once a ramp was held instead of cleared, charge stored above its source kept trickling into it after the stop, so the pump pulse grew from zero over about 80 ps beyond the edge. Fix: the ramp supply node is pulled low at the later edge, which stops the source at once.

Fll, held ramp decided late
   The held ramp sat near the threshold inverter's trip point, so the pump started 0.3 to 1 ns late and the flag was missed over a 30 to 100 ps band. Fix: balanced long-L threshold inverters, a 2 um feedback PMOS onto the ramp node, and a flag set by any trip.

Fll, zone edge alternating by 30 ps
   The pump's turn-on kick on the shared mirror gates slowed the next comparison's ramp, so the edge moved with the previous result. Fix: an RC filter on the pump gates and a larger pbias capacitor.

Fll, stuck latches
   A strong latch on a small node stayed set after the clear and gave 1.5 to 5 pC pulses, and a 1 um far-zone feedback PMOS beat the clear and held fll_far high. Fix: a weak 0.3 um latch and a 3 um zone clear.

Fll, far flag with 0.15 ns of hysteresis
   The far zone first captured an analog level, and the keeper then decided by history. Fix: a restored threshold and clocked capture, as for fll_active.


Bias and filter
---------------

Bias, levels 65 mV off
   The first level reference ran from the main constant-gm core's mirrors, whose start-up never fully turns off, so vhi moved by 65 mV over corners. Fix: a separate small constant-gm core for the reference.

Bias, level reference stuck half on
   The reference's own start-up stayed partly on (0.28 to 0.63 V on its kick node). Fix: a weaker pull-up and a stronger detector, which leave it under 7 mV.

Bias, vmid buffer slow from vdd at ss
   At ss, 125 C and 1.14 V the buffer's input pair left saturation and the precharge from vdd took 469 ns. Fix: wider PMOS diodes and pair.

Bias, vmid buffer ringing
   With the filter switches open the buffer overshot by 46 to 72 %. Fix: 1 kohm degeneration on the input pair and 20 pF on vmid, which leave 5 to 16 %.

Bias, main core start-up left on
   The main core's start-up pull-up (XMs3, 0.5/1 um) pulled its kick node up to 0.3 to 0.65 V from -40 to 27 C, so XMs1 stayed on (2.9 uA at tt, 21 uA at -40 C) and the branches carried 55 to 84 uA instead of 50 uA. It was first left because vbn and every branch were fitted with it. Fix: XMs3 is now 0.15/20 um, like the level reference's own pull-up, which leaves XMs1 under 10 nA at every corner, and the branches carry 52 uA at tt, 37 uA at ss_m40C_1v14 and 50 uA at ff_m40C_1v26 (vbn_dev deck, operating point).

Bias, vbn following vdd
   The core moved by -130 MHz/V of vdd at tt and -216 MHz/V at ff_m40C_1v26, mostly through vbn, which followed vdd at about 0.3 V/V. Three things let it: vbn's mirror output sat near triode, nothing filtered vbn, and the varactor bias resistors tied it to vdd. Fix: vbn_raw from the replica goes through 100 kohm and 10 pF to vbn, the varactor gates are biased from vbn alone, and the replica is fed by its own low-overdrive mirror (XMo8, XMo9, XMo7 at about 6.5 uA a finger), which keeps XMo7's Vsd 0.13 V or more above its Vdsat at every corner. The filter's 1 us would start the core too late for the first count window's watchdog, so a one-shot closes a transmission gate across the 100 kohm for 0.17 to 0.26 us after en rises. vbn is within 1 % of its final value 0.13 to 0.22 us after en (vbn_dev deck at ff_m40C_1v26, tt and ss_125C_1v14).

Bias, wide single-finger devices
   The replica's mirror output (XMo7) was drawn as one 31 um finger, and it carried 100 uA where the 31/8 ratio gave 213 uA, which was read as a device near triode. The kit's model scales a single finger wider than about 16 um wrongly: at the same bias a 38/1 um PMOS gave 37 uA against 56 uA for 16/1 um, and 38 um in five fingers gave 138 uA, the expected 4.75 times 8/1 um. A 16/1 um NMOS in one finger gives 5.1 times a 4/1 um one instead of 4. Every mirror device that was widened here is in fingers of 8 um or less. The constant-gm core's XMn2 (16/1 um in one finger) was left, because its K only sets the branch current, which the benches measure.

Core running with the bias disabled
   With en low the varactor bias resistors fed about 27 uA from vdd into the replica, which held vbn at 0.65 V, so the core drew 1.4 mA and oscillated. Fix: no resistor ties the core to vdd any more, and an NMOS pulls vbn to vss while en is low. The core then draws 1.5 to 2.5 uA, mostly the off-level generator and leakage (vbn_dev deck, operating point).

Bank switches and varactors overstressed
   An off slice pulls its plates to vdd, and the tank swings them to 1.55 V at tt and about 1.66 V at ff_m40C_1v26, against a switch gate at 0 V. The kit's lv model states 1.5 V as its maximum. Thick-oxide switches would need a wider device for the same on resistance and cost range, and lower plates would need a new low-impedance level. The off switch gates now rest at gate_off instead of vss, a diode-connected NMOS fed by a 0.5/10 um PMOS at 0.21 to 0.42 V over corners, which costs no range. The varactor gates at vbn (0.72 to 0.80 V) swing less high than at (vdd + vbn)/2.

Core NMOS without headroom at ss and cold
   At rest at ss_m40C_1v14 the NMOS had 0.26 V of Vds against 0.31 V of Vdsat, because the diode-connected PMOS took 0.79 V. With the branches at their design current and the NMOS twice as wide (80 um), the PMOS takes 0.75 V and the NMOS has 0.34 V against 0.21 V there. The wider NMOS also brings vbn down by about 0.13 V, which leaves room for XMo7. Rs2 was cut from 8.2 to 5.9 ohm for the NMOS's larger gm, so gm1·Rs1 and gm2·Rs2 stay within 3 % of each other at tt, ss_m40C_1v14 and ff_m40C_1v26 (vbn_dev deck).

Varactor gates at vbn and the bandwidth
   With the gates at vbn (0.73 to 0.80 V) instead of 1.02 to 1.10 V, the varactor's C-V step moved down to about 0.3 V of vtune and the tuning range at code 32 fell from 56 to 36 MHz (schematic core at tt). The varactor and its coupling cap were made 1.6 times larger, which gives back the Kvco near 0.6 V. The step now tracks the NMOS threshold, so Kvco at the lock point rose at ff_m40C_1v26 and the bandwidth went to 18.4 MHz there. The detector's output mirrors were cut from 3.24 to 2.53 times, which gives 9.23, 12.57 and 14.39 MHz at ss_125C_1v14, tt and ff_m40C_1v26 (bw bench, extracted core). With 21 kohm gate resistors against 240 fF the varactor gates settled slowly after a quick start, and the fit's lock run at ss_125C_1v14 swept the sampled phase with a gap of 40.8 degrees against its bound of 40 (about 6 MHz off the fitted frequency). With 10.5 kohm the fit runs.

Logic
-----

Count rounding bias
   Every window opened a whole number of logic cycles after a div128 edge, so every count rounded the same way and found codes leaned half a code low. Fix: the gate is launched on the falling clock edge, which leaves a mean bias of -0.01 count.

Fine search two codes off
   At ss_125C_1v14 one count is 1.2 codes and a count can read about one count off, so the smallest error alone ended a search on code 9 where code 11 was right. Code 9 cannot reach 6.4 GHz anywhere in 0.2 to 1.0 V, Close timed out, and the fallback search made a cold start of 48 us. Fix: once one code has read fast and a higher code slow, the search ends on the middle of the two, rounded toward the slower code because the varactor reaches further above vmid than below it.

Warm start lost its voltage
   In reset and IDLE loop_en was low, which with the repaired filter precharges both capacitors to vmid, so a warm preset start found vtune at 0.56 V instead of 0.70 V. Fix: loop_en is low only in Start and the search. Elsewhere the loop switch stays closed with both pumps off, and the filter keeps its voltage.

Overflow swap slipped cycles
   The first tracking logic added a unit on the swap (four units to one on the code step), so the swap moved the VCO by a unit plus the carry's DNL, 5.8 MHz at tt. The model's ramp slipped two cycles at each swap with the 2.2 kohm filter. Fix: the bank empties or fills on the code step, so the swap moves only by the DNL (1.7 MHz at tt), and the requested unit follows after the hold-off.

fll_active missed between samples
   The helper updates fll_active once a reference cycle, twice a logic cycle, so a flag high for one comparison could fall between two rising edges, and the detector pump came on before fll_active had been low for CLOSE_WAIT cycles. Fix: fll_active is also sampled on the falling clock edge, and either sample counts as high.


Loop dynamics
-------------

Bandwidth above 16 MHz at ff
   With R 2.6 kohm the model gave 15.7 MHz at tt and 18.7 MHz at ff_m40C_1v26, because Kpd·Kvco spreads by 2.1 times from ss to ff (the tank amplitude alone goes from 0.30 to 0.48 V). Fix: R 2.2 kohm, which centres ss and ff inside 8 to 16 MHz with about 6 % to spare at each end.


Preset lock at ss, attempts 2 and 3
   From a 4.4 ns divider offset at ss_125C_1v14 the helper rails vtune to 1.13 V, far into the flat top of the varactor curve, and walks div32 in at about 28 MHz. The loop then carries div32 through the whole zone and drains C1 back to 0.65 V before lock (R·C1 is 0.17 us there, 2.47 kohm and 68.4 pF, so the drain is not what takes the time; the walk is). The worst warm start alone took 1.995 us (1.98 us after the div2 fix), so no precharge level or stored code can meet 2 us by itself. Attempt 2 tried the helper's charge (0.3 to 2 times), a 1.3 times wider zone, a stop on the helper's up-current at 0.9 to 1.0 V, a half-period PFD range, CLOSE_WAIT 8 and a preset one or two codes off, all in the model at ss: the best precharged start was 2.045 us. Attempt 3 precharged once more to vmid when div32 first entered the zone after 16 cycles of pumping, and met the row in the model at all three corners (1.73, 1.66 and 1.51 us at ss, tt and ff). It opens the loop inside Close, which the logic bench's monitor counts as a time-out (11 of its 14 cases failed) and the documented sequence does not allow, so it was not landed. Fixed by the divider's realignment at Close, below.


Hand-over and realignment
-------------------------

Helper and detector taking turns at the zone's edge
   Lock points lie one VCO period (156 ps) apart, and a minimum helper kick moves div32 only 38 to 63 ps. From a lock point just outside an edge the detector pulled the phase back after each kick, and with both pumps on in LOCKING every fll_active sample restarted the quiet count, so the two alternated until the 2.5 us time-out. In the whole-deck run at ff_m40C_1v26 pd_en never rose. Fix: the helper pump goes off on the edge that turns the detector pump on, lock is declared from fll_far low for 64 reference cycles with the detector alone, and the logic bench checks at every edge that fll_en and pd_en never overlap.

Divider walked in from half a reference period
   A preset start left div32 wherever the oscillator's start put it. At ss_125C_1v14 the worst start had div32 4.4 ns (28 VCO cycles) from ref_clk, the helper needed 1.04 us to walk it in and wound about 33 pC into C1, and lock_preset came to 2.355 us. The notes of the time blamed a drain of C1 over R·C1 of 0.45 us, but R·C1 is 0.17 us there (2.47 kohm and 68.4 pF). Fix: Close holds the TSPC stages and the helper's PFD in reset for two logic cycles and releases them from ref_clk through a synchroniser on clk_div2, so the first div32 edge lands inside the acquisition zone.

Quiet wait too short to prove frequency
   The zone measures phase, not frequency. With 16 quiet cycles, a precharged preset start at ss_125C_1v14, 7 MHz slow, drifted only 88 ps and handed over with its whole error against a lock-in range of 6.2 MHz, and from the zone's centre errors of 15 to 31 MHz passed unseen. Fix: the close wait is 80 reference cycles, and the model bench sweeps the error at Close and counts slips after pd_en rises.

Helper pumping while the divider is held
   With fll_en high during the hold the PFD saw ref_clk with no div32 edge and pumped about 1 pC a period into C1 at tt. Fix: the PFD is held in reset with the dividers, fll_active is forced high while held, and the pump is armed by the first div32 edge after the release.

Helper reference delay short at ff_125C_1v26
   With a dlygate4sd2 in the reference path the first div32 edge after release kept only 14 ps from the zone's edge at ff_125C_1v26 (clock-path deck), against the 50 ps asked. A dlygate4sd3 and a dlygate4sd1 put the landing window 64 ps inside at that crossing and more elsewhere. The same deck's reference buffer, self-biased, had no operating point at ff_125C_1v26 until its input started low.

Helper pump on at Close entry
   In the loop bench's settling run at tt vtune read 0.617 V one reference period after Close began, against the preset 0.634 V. When fll_en and div_hold rose together, the arm flip-flop, set before the hold, cleared only 0.28 ns later (0.39 ns at ss_125C_1v14, 0.21 ns at ff_m40C_1v26), and for that time the pump's enable was on, so a down ramp left tripped from before the hold pulled vtune down. Fix: the enable is a nand3 of fll_en, fll_en through the reference path's dlygate4sd3 and sd1, and armed, so it waits 0.46 ns at tt (129 ps to spare at ff_m40C_1v26, on an fll-only deck) and still falls with fll_en. The model disarms the pump at once, as the fixed circuit does.

Settling run too long for CI
   With the realignment the settling run has 80 quiet reference cycles after the release before the detector starts, so it simulates about 1 us of the settling deck instead of about 0.3 us. Its logic timing run alone took 16 minutes of wall time for 0.51 us at tt, and in a second run at tt, beside a CI run, it passed its 20-minute ngspice time-out, so no settling run on the new sequence has finished. CI now runs the loop bench without it, its rows stand on the pending list, and ``make loop-settling`` runs it. Not fixed.

Transistor run pulled in through its locked cycles
   Over the ten locked cycles before its step the transistor run's sampled phase moved 5.6, 11 and 3.3 degrees peak to peak at tt, ss_125C_1v14 and ff_m40C_1v26 (clean-clone CI run of cb8a7a2), so the step rode on a pull-in. Cause: from its operating point the oscillator's frequency rose from about -1400 ppm at 2 ns to its settled value 25 to 50 ns after the kick, as the tank's common mode and the pair's self-biased gates (10 kohm behind 360 and 450 fF) settled, and the settled oscillator ran tens to a few hundred ppm off the block fit at the fitted vtune (+150 ppm at ss_125C_1v14). The 12 ns warm-up covered neither. A trim read over the last 8 ns of a 28 ns warm-up still took a settling frequency for the settled one and left 3.4 degrees at tt. Starting the slow nodes from their mean levels over the end of a 40 ns run did not help: with gate_p held 80 mV above its operating point, the stack's bias moved and the next prefix ran 3400 ppm slow. Fix: a 56 ns warm-up, the free-running error read over its last 8 ns, the run started at the vtune that the fitted tuning curve gives for it, and the reference moved by the phase that the retuned oscillator gains from its kick on. With a 40 ns warm-up ss_125C_1v14 still drifted 2.17 degrees, since its oscillator settled past 40 ns. The run has 12 cycles after the step in place of 25, to pay for the warm-up. In the clean-clone CI run of 559a679 the drift was 1.58, 0.30 and 0.57 degrees.

Detector search at ff after the helper's changes
   In the clean-clone CI run of 7c2136f the pd bench stopped at ff_m40C_1v26: its three runs landed at -47.4, 16.2 and 4.1 ps of sampling offset, and the line through the last two put zero net charge at 1.15 ps, more than the 1 ps it may lie outside them. The same bench passed there before the helper's reference delay cells and pump enable changed, and its ten mismatch samples at ff still pass. Two more final runs aimed along the line of charge against placement landed at 4.5 and 31.4 ps, so where a run settles does not follow where it is placed. Not fixed: ref_spur at ff stands on the pending list.

Phase near the edge after a kick
   With the hand-over above, the slowest preset start in the model at tt took 2.255 us (2.02 us at ss_125C_1v14). A start with a few MHz of error drifted to the zone's edge, where the fitted kick is smallest (about 114 fC at tt, rising to 575 fC within 4 ps outside the edge), so a kick left the phase only about 40 ps inside the edge, and the 80-cycle wait then admitted an error of under 0.6 MHz before it timed out again. Re-releasing the divider at once on the flag's fall gave 2.265 us, and after 8, 4 and 2 quiet logic cycles 1.945, 1.845 and 1.88 us (tt model, 320 preset starts each, outside CI). Fix: after a kick in Close, once fll_active has stayed low for 4 logic cycles, the logic holds and releases the divider again and restarts the close wait, which puts the phase back at the landing window in the zone's middle.

Model, fit and benches
----------------------

Fit, zones off centre after the reference delay
   The delay on the helper's PFD reference moved both zones off centre against the pins (at tt, fll_active clear from about 0.15 to 0.94 ns). The fit still looked for a zone around zero offset, and in the clean-clone CI run of acfcc17 the model and loop benches stopped at every corner with "fll_active does not clear in one stretch around zero offset". Fix: a coarse grid 100 ps apart over -1 to 1.6 ns (2 ns at ss and 125 °C), and each edge's ladders walk out from wherever the coarse run puts it. The fit's release run, new with the realignment, had no operating point at ss and 125 °C until it got the 1 Gohm node shunts of the loop bench's decks.

Fit, helper zone narrower than its grid
   At ff and -40 C, with the real bias block, the helper's zone is under 0.3 ns, and the fit's offsets started at 0.3 ns, so fll_active never cleared in the table. Fix: offsets from 0.1 ns. The helper run also failed its operating point at ss and -40 C until it got the 1 Tohm node shunts of the other decks.

Fit, helper charge windows too short
   Beyond about 1 ns of offset the repaired helper pumps well past the later edge, so the charge fell into the next comparison's window (1818 fC read for 2263 fC delivered at 1.5 ns). Fix: a comparison owns the time from just before its earlier edge to just before the next comparison.

Model, Verilator's $realtime in expressions
   Verilator 5.046 truncates $realtime to whole picoseconds inside an expression, so reference edges jittered by 1 ps and faked a limit cycle in the first bandwidth run. Fix: $realtime is copied into a real first.

Model bench crashed on an unsettled record
   A cold start that declared lock while div32 still slipped through the zone lost lock and relocked 1.5 us later, after its record had ended, and the bench stopped with an error. Fix: records run 5 us past the first lock, and a run whose phase has not settled at the end counts as no lock (the cap time) instead of stopping the bench.

Loop bench, prefix phase 150 degrees off
   A self-starting oscillator's phase depended on tiny kicks from the reference, so the prefix run did not predict the main run. Fix: the bias is on in the operating point and a 0.2 pC kick starts the tank at full swing in both runs.

Loop bench, 33 cycles in a reference period
   The lock point sits at tank_b's rising crossing, so the crossing counted next to the sampling edge fell on either side. Fix: the opposite crossing is counted.

Loop bench, operating point at ff_m40C_1v26
   The transistor run's decks stopped at their operating point: Newton, gmin stepping and source stepping all failed, and the KLU solver failed as well on the second deck. Moving the reference buffer's input by 8 mV, or gmin either way, let one deck converge, and some of those converged points were wrong (vtune far from its .ic, NaN on ref_in). Cause: with a static clock the TSPC stages leave nodes floating at DC, held only by leakage, which is least at ff and -40 C, and the 1 Tohm node shunts left them undetermined. At tt the same decks converged only through source stepping. The settling deck, whose reference buffer holds a TSPC stage too, reached its operating point at tt only through ngspice's last resort, a transient from zero. Fix: every deck of the loop bench uses 1 Gohm shunts, with which the whole deck and the settling deck converge by gmin stepping at the three corners. 1 nA at 1 V droops a dynamic node by about 1 mV over half a reference period.

CI, vco bench past its time-out
   In one clean-clone CI run the vco bench had not finished after its 25 minutes of wall-clock time. It needs about 17 CPU-minutes, but the model fits, the three loop benches and the vco benches all ran at once on eight cores. Fix: each bench's time-out allows for the shared machine (vco and model 60 minutes, loop 90). The CPU budgets stay on the pending list.

Model, helper charge interpolated across the zone edge
   The model's helper interpolates its charge linearly between the last fitted offset inside the zone (0 fC) and the first outside (about 1 pC), 25 ps apart. Inside that band it delivers up to half the minimum pulse while fll_active stays low, although in the circuit the pump and the flag come from the same gate. With the charge tied to fll_active, 31 of 32 preset starts at ff_m40C_1v26 did not lock, because the minimum kick moves div32 only about 39 ps and the helper and the detector then take turns at the zone's edge (R17 of the design review), and the worst cold start at ss_125C_1v14 rose to 32 us. The whole-deck run at ff, in which pd_en never rose, points the same way. So the model's lock rows at ff, and the lock points outside the zone that it reports, rested on behaviour inside a band that the fit did not resolve. Fix: a comparison gives charge only when it sets fll_active, the edges are fitted with 2 ps ladders at the corner's temperature, and the pumps are never on together (below, under hand-over).


CI, a failed bench stopped the time table
   In the clean-clone CI run of cb8a7a2 both configurations and the tests passed, yet ``make test`` failed, because ``bench/ci_times.py`` counted the pd bench's failed run at ff, which printed no cpu_min, as an unreadable log. Fix: a log that ends in the bench's own failure line is listed as a failed run, since signoff already judges its rows, and a log with neither line still fails the target.

Phase-noise estimate
--------------------

Kick charge rounded in the PWL
   ``ngspice.pwl`` writes six digits, which moved a late kick's edges by up to 0.1 ps and its charge by up to 2 %. The kick source is written with twelve digits.

Kick responses with too few crossings
   With kicks every five cycles and the quadratic phase offsets, some kicks left only two rising crossings in their window, and the phase-shift fit failed. The fit uses falling crossings too, with at least two per window.


Logic flow
----------

Routing over its time
   The first whole flow took 15.5 CPU-minutes, most of it in detailed routing, which started from about 600 Metal2 spacing and short violations because the placed cells left no room for pin access. Two empty sites beside every cell in global and detailed placement brought the flow to about 7.5 CPU-minutes, and tracks on the cells' own grid cut pin access from 595 to 101 s.

Asynchronous inputs unconstrained
   check_setup reported the reset and the analog status inputs with no input delay, which left 4 endpoints untimed. They now get an input delay, a 5 ns bound and no hold check, since each enters through a two-flop synchroniser.
