# Design failures

Each entry gives what failed, the run that showed it, its cause and the fix. Every run named here is a schematic simulation.

## Bias sinks ran 17 % high
The tail of ota_pre came out at 283 nA instead of 240 nA in `benches/blocks/ota_pre_op.sp` at tt. The LV NMOS mirrors of the bias block have an Early voltage near 5 V, and their outputs sit far from the diode's drain voltage. Cascoding them from VCASN would have made a zero-current state, which is a self-biased loop. The IREF mirror is now thick-oxide NMOS, whose Early voltage is near 60 V, with no cascodes.

## Mirror flicker noise
The first ota_pre gave 5.3 uVrms from 1 to 150 Hz in `benches/blocks/ota_pre_noise.sp` at tt, with mirror units of 0.5 um by 50 um. Flicker falls as 1/L squared, but the diode-node poles fall as L squared. The NMOS units are now 0.9 um by 150 um and the PMOS units 1 um by 90 um, which gives 3.1 uVrms with every mirror pole at 23 kHz or more.

## Leaking mode switch doubled the hot noise
ota_pre gave 4.4 uVrms at fast_hot in `benches/blocks/ota_pre_noise.sp`. The thin-oxide pull-down on the switched NMOS gate line leaked when idle, and its shot noise exceeded the input pair's. The small tail bias diode added flicker. The idle pull-down and pull-up are now thick oxide and the tail units 8 um by 16 um, which gives 3.5 uVrms.

## Follower level shift in the gate bias
A PMOS follower from the replica drain to VG1 could not hold the pseudo-resistance at every corner in `benches/blocks/pseudores_r_vctrl.sp`, because the required shift and the follower's VSG move in opposite directions between ss and ff. The replica current is now mirrored back onto VG1 against a reference current, so VG1 is the only high-impedance node of the loop.

## Gate bias replica out of saturation at slow_cold
With a 0.5 um by 10 um sense diode, D1 sat at 0.37 V with VREF at 0.42 V, and with VCTRL at VDD the pair fell to 0.07 TOhm in `benches/blocks/pseudores_r_vctrl.sp` at slow_cold. The sense diode is now 4 um by 2 um.

## Gate bias loop railed at fast_hot
The wide sense diode's zero-bias current of about 3 pA exceeded the 1 pA replica current, so the mirror gained about three times and VG1 railed at VDD (42 TOhm) in `benches/blocks/pseudores_r_vctrl.sp` at fast_hot. An identical diode in the reference path now runs at the same current, so the same gain cancels.

## Replica junction leakage at fast_hot
The drain-junction leakage of the 152-finger preamp replica was about equal to its channel current, so fast_hot read 34 TOhm against 16 TOhm at tt in `benches/blocks/pseudores_r_vctrl.sp`. A dummy replica held off now leaks into the reference path, which brought fast_hot to 10.8 TOhm.

## Full-scale output pulled its mean down
With a plain lecbio_pseudores across C_f2, a 100 mV peak input at 10 Hz moved OUT's mean by -291 mV at tt, clipped the troughs at VSS and gave 9.2 % distortion in `benches/blocks/stage2_large.sp`. The pair conducts far more above VCM than below. The output-side device of the stage-2 feedback pair now takes its well from OUT and its gate from OUT less (VCM - VG2) through a replica level shift, which keeps the pair symmetric. The mean now moves by at most 7.9 mV.

## Gate current of the stage-2 input pair
A 1 um2 LV NMOS input device drew 0.44 pA at tt and 5.6 pA at fast_hot with its gate at VCM, and at fast_hot both inputs moved by 42 mV through the pseudo-resistors, in `benches/blocks/stage2_ac.sp`. The pair is now 0.5 um by 1 um, and a matching pseudo-resistor and 4 pF on the non-inverting input carry the same current, so the two drops cancel at OUT.

## NMOS mirror copies in the Miller OTA ran 20 % high
The output stage current was 20 % above its design value in `benches/blocks/miller_ol.sp`, because the NMOS diode rests at 0.15 V while its copies sit at 0.4 to 0.6 V. The output stage was trimmed to six units.

## No operating point on the TOhm nodes
The whole front end fell back to a transient operating point in `benches/ac.sp` at every corner, which left both preamp input nodes near 0 V. Two causes were found by cutting the circuit down at tt, 0 C, 1.08 V. First, the kit's cap_cmim puts a 55 mOhm resistor on its top-plate pin, and 18 S beside a node whose total conductance is below 1e-13 S cancels in double precision, so the node voltage jitters by tens of millivolts between Newton steps. Second, the default gmin of 1e-12 S acts across the PSP junctions and swamps the pseudo-resistors. Every cap_cmim now has its top plate on the low-impedance side and its bottom plate on the high-impedance node, and the simulations run with gmin at 1e-16 S. The bottom-plate parasitic, under 1 % of a unit, is equal on the two preamp input nodes. The ac bench shows that the high-pass corner does not move when gmin is lowered to 1e-19 S.

## Operating point lost in mismatch samples
With the plates turned and gmin at 1e-16 S, 5 of the 30 slow_cold samples of `benches/cmrr.sp` still fell back to a transient operating point and read -4 to 6 dB. The model's gate resistance of the 40-finger input pair sits beside the TOhm input nodes, and its conductance cancels in double precision as the cap_cmim resistor's did. The input pair now has 4 fingers of 250 um, which settled those samples. The 152-finger replica in lecbio_prbias does the same beside VG1 in a few samples, and neither gate stopper resistors, nor rshunt, nor KLU, nor another pivot tolerance settled every one. The benches now take the operating point again with another gmin stepping factor when the input nodes are not at rest (benches/settle.ctl), and a run that never settles fails. The last sign-off run settled all 90 cmrr samples and every ac, noise and loop condition this way.

## Upper corner low when hot
With 8 pF of C_Lx the upper corner read 140 Hz in high mode and 28.5 Hz in low mode at tt and 70 C in `benches/ac.sp`, below the specification's 150 Hz and 30 Hz. The transconductance of the weak-inversion input pair falls as temperature rises, and 8 pF had been sized for the plan's 3 uS where the OTA gives 2.87 uS. C_Lx is now 2 pF, which puts the spread over corners and temperatures near the geometric centre of each window.

## Full-scale output mean moves when hot
A 1 mV peak electrode signal at 10 Hz moved the preamp mean by -58 mV and OUT's mean by +177 mV after 12 s in `benches/fullscale.sp` at tt, because the preamp's feedback pair rectifies the preamp swing just as the stage-2 pair did. The first attempt gave the output-side device of the preamp pair its well on FB and its gate on FB less (VREF - VG) through a replica level shift, as in stage 2. That brought tt to 3.7 mV and slow_cold to -3.7 mV, but fast_hot still reads 68.5 mV and tt at 70 C 117 mV, with the preamp mean 44 to 51 mV low. The second attempt raised the level-shift current ten times (100 um by 0.5 um replicas) and moved the tt, 70 C figure by 3 mV only. A probe of the operating point at tt and 70 C then showed why. VREF - VG is -77 mV when hot, since the gate bias sits above VREF to keep the pairs at 12 TOhm, while the level shift gave FB - GFB = +20 mV. At a negative VSG the replica carries far less than its design current, and the NMOS mirror passes its own zero-bias current instead. Giving the pair's two devices negligible junction areas changed nothing, which rules out junction conduction. The change of the second attempt was taken back.

The third attempt replaced the level shift with a bootstrap. GFB followed FB through a 1 pF cap_cmim and settled to VG through an idle lecbio_pseudores with its gate on VG. GFB then sat 5 to 8 mV from VG at every corner, and the full-scale row read -6.7 mV at tt, -26.5 mV at slow_cold and 21.7 mV at fast_hot, with 56 mV left at tt and 70 C. The idle pair, though, leaves GFB with almost no DC conductance, and no gmin stepping factor brought the operating point to rest in 19 of the 90 cmrr samples and at slow_cold, 0 C, 1.32 V in the ac, noise and loop benches. The bootstrap was taken back, so the first attempt stands and the row stays pending at fast_hot with 68.5 mV.

## Input pair drawn one device per finger
Magic extracts one device per finger, so the drawn pair reaches the simulator as 100 instances a side whatever the schematic says. Written that way on the schematic, the ac bench found no operating point at rest at tt. Fewer, longer fingers at the same or a smaller gate area (8, 15 and 30 instances of 10 or 5 um length) still failed at 0 C, and they lost up to half of the transconductance, because the thick-oxide PMOS leaves weak inversion at those widths over lengths. Adding klu, or pivrel and pivtol, to the options settled none of them (doc/runs/results/input_pair_fingers.txt). Each instance brings an internal gate node, joined to the TOhm input node by the model's gate resistance, and the elimination of many such nodes leaves a rounding error in the input node's diagonal that is comparable with its real conductance. One instance of 100 fingers has one such node and settles. The schematic now holds each half as one instance of ng=100, and the extracted core is simulated through the project's own netlist, in which scripts/merge_fingers.tcl joins parallel fingers of one device into one instance with their widths and junction areas summed.

## Stacked mirror nodes taken as singular
After the mirrors became series stacks of 10 um devices, a sign-off run with the earlier options found no operating point at rest in the ac bench at tt and fast_hot at 0 C, and the noise bench at fast_hot, 0 C, 1.32 V printed no figure after ngspice reported a singular matrix at an inner node of a diode stack (xdut.xcore.xota.xm4b.n4). The inner nodes of the stacks carry nA, and during gmin stepping their conductance falls below ngspice's default pivot tolerance of 1e-13 S, where the solver refuses the pivot. The options now set pivtol=1e-30, after which tt at 0 C and 1.08 V settled, with gain and upper corner within 0.1 dB and 2 Hz of the long single devices at the same condition.

## Noise figure lost after a transient fallback
The noise bench at fast_hot, 0 C, 1.08 V printed an empty noise_uvrms and an error in a sign-off run. The settle step's first operating point had fallen back to a transient, which shifted the numbering of ngspice's plots, so `setplot noise2` chose the spectral densities instead of the integrated noise. The noise benches now read the integrated noise from the current plot right after the noise analysis.

## CMRR read from two different operating points
On the extracted core, the cmrr bench gave -6.1 dB at slow_cold sample 28 and 2.1 dB at tt sample 6 in a sign-off run, where every other sample read 79 dB or more. The settle step had brought the operating point to rest, but every ac analysis takes its own operating point again. In those samples the differential analysis fell back to ngspice's transient and the common-mode one did not, so the two gains came from different circuits. Every analysis of the front-end benches now runs through benches/rest.ctl, which reads the operating point that the analysis used back from the gate voltage of stage 2's input device and repeats the analysis with another gmin stepping factor until that node is at rest. The factor that settled the deck's operating point is tried first, since a transient analysis that starts from a transient fallback stopped on too small a timestep at tt.

## A real stage-2 offset taken for an unsettled point
In the same run the first sample of every corner stopped with "no operating point at rest" although each operating point converged. The settle step demanded that stage 2's two inputs lie within 20 mV, and that sample's own input offset in the second stage is 25.8 mV. The step now takes a stage-2 input below 0.2 V, or a difference above 100 mV, as the sign of an unsettled point. Sample 26 at slow_cold settled only with a stepping factor of 1.5, so the steps now try 3, 10, 2, 5, 7, 1.5, 4 and 20.

## Input nodes loaded by the array shield
The drawn core puts the capacitor array over the amplifier, with a Metal4 shield on VSS under the bottom plates. The extraction gives each input node 1.97 pF of wiring, 1.31 pF of it to the shield, where the plan had estimated 0.26 pF. The noise gain rose by about 9 %, and the upper corner fell to 32.1 Hz and 158.6 Hz at slow_cold and 70 C (`make test`, extracted core, C_Lx of 2 pF). C_Lx is now 0.6 pF, which brought those to 34.7 Hz and 171.4 Hz and the fast_hot maxima to 52.9 Hz and 259.4 Hz. The noise row reads 4.47 uVrms at worst against the 4.18 uVrms of the schematic.

## Model upper corner 9 % above the transistors
The first fit took the core's transconductance times its feedback factor as the loop's conductance and added the output and FB capacitances measured apart. At tt it gave 47.9 and 236.7 Hz against 43.9 and 216.8 Hz on transistors (`signoff sim signoff/lecbio.toml model --corner tt`, extracted core). The core alone with its loop closed into 16.6 pF gave 44.1 Hz, and NP moved by 0.077 of NM's swing, because the input pair's gate capacitance couples the two nodes through the tail. That swing on the non-inverting node takes 8 % off the loop's conductance. The fit now measures the core as a two-port at FB and OUT with the loop opened, and adds the four admittances as lecbio_frontend joins the ports. The model carries the coupling as KAPPA. The same run then gave 44.5 and 223.2 Hz, 1.4 and 3.0 % above the transistors.

## Feedback pair recovered in seconds from a negative step
The model first took each pair's current as a function of its own voltage, measured with FB at rest. After a -300 mV step on INN the preamp output sits at its lower limit, and that law let the feedback pair conduct about 20 uA, so the model recovered in 6 s (model/record_tb.sv with the tt parameters). The feedback pairs are bootstrapped from their output end, so with FB at a rail the device on NM is saturated and carries only its fA current. The pair law is now that of two weak-inversion devices in series, the second following the output end, and the fit checks it at FB moved 0.3 V either way with NM at rest.

## Negative electrode step on transistors
A transient of the whole front end with a -300 mV step on INN stops with a time step too small at the edge at tt (`tran` with maximum steps of 1 s, 10 ms and 50 us, edges of 1 ms and 50 ms, and trapezoidal integration, all tried on the extracted core). NP then sits 0.28 V below VREF and pulls the input pair's tail and the VREF replica with it. The model's step record compares the discharge current on the positive step, which runs at every corner, and reports the negative step from the model alone.

## Tuning ratio read against a peak at the sweep's end
The tune bench swept only to 10 Hz. With VCTRL at VDD the high-pass corner lies near 3 Hz, so the gain may still rise at the sweep's end, and the peak that the corner is taken from is then not the passband's. A low-mode sweep to 10 kHz (`make curves`, benches/datasheet/fhp_vctrl.sp, extracted core) gave a ratio of 9.46 at fast_hot where the bench gave 9.73 in high mode. The two runs differ in mode as well, so they do not separate the causes. The bench now sweeps to 1 kHz and gives 9.79 at fast_hot (`make test` at commit b31231a), still short of the stretch row's 10.

## Preamp output mirrors below saturation at the fast corner
The top devices of the PMOS output mirror stacks of ota_pre sat 2.4 mV below saturation at tt and 18 to 21 mV below it at fast_hot, and those of the NMOS output stacks up to 9.0 mV below it at fast 70 C 1.08 V, while the cascodes XM7, XM9 and XM13 kept 36 mV or more (benches/blocks/ota_pre_op.sp, schematic). The cascode gates left the mirrors too little of the headroom. The NMOS cascode gate diode in lecbio_bias is now 0.15 um by 80 um (was 70 um), which raises VCASN by about 15 mV, and the PMOS one 0.18 um by 50 um (was 0.2 um by 40 um), which lowers VCASP by about 36 mV. Over the three corners at 0 and 70 C and 1.08 and 1.32 V the lowest margins are now 5.3 mV for the NMOS mirrors (fast, 0 C, 1.08 V), 15.0 mV for the PMOS mirrors (fast, 0 C), 12.5 mV for the PMOS cascode (fast, 70 C) and 19.5 mV for the NMOS cascodes (slow, 70 C, 1.08 V) (`make runs`, doc/runs/results/ota_pre_op.txt).

## Second-stage output offset over mismatch
OUT's offset reaches 54.5 mV in the worst of 30 mismatch samples at fast_hot (`make mismatch` at commit 0720bd9, extracted core; 52.0 mV before the cascode bias change). benches/blocks/offset.sp now splits it into the feedback pair's drop, stage 2's input offset and the balancing pair's drop. At fast_hot the input offset spreads with a sigma of 9.0 mV, the feedback pair drops -41.3 mV on average with a sigma of 13.1 mV, and the balancing pair +50.0 mV with a sigma of 9.4 mV. The LV NMOS input pair of 0.5 um by 1 um passes about 90 fA out of each gate there, nearly all of it gate-to-drain overlap current with 0.42 V across it (ngspice `show` on the device at fast_hot without mismatch: igd -106 fA, igs +15 fA, igcs and igcd +9 fA each). That is several times the current that a 1 TOhm pair carries in its linear range, so each pair drops its voltage in its exponential part, where the drop follows the threshold mismatch of its devices and no longer cancels between the two sides. The feedback pair's input-side device takes its source from INV, so an input offset of stage 2 that lifts INV also opens that device and changes the feedback drop with it: over the 30 samples the input offset and the feedback drop correlate at 0.87, and OUT's offset spreads with a sigma of 22.6 mV, more than twice the input offset's. At tt, where both drops stay within 5 mV, OUT's sigma is 10.5 mV against the input offset's 9.0 mV.

Attempts, each on a copy of lecbio_ota_miller in the tree before the cascode bias change (OUT's worst offset there 52.0 mV), with the sign-off's cells and options and 30 samples at fast_hot from the sign-off's fixed seeds, none taken into the design:

1. A longer input pair of 0.5 um by 1.5, 2 and 2.5 um: 42.4, 39.4 and 42.3 mV worst. At 4 um the channel current turns the gate current round, into the gate. Both pairs then have to feed it from their low-impedance end, where the device at that end has a fixed gate-source voltage and carries only its saturation current, and OUT's offset reached 381 mV.
2. Narrower pairs of 0.15 and 0.3 um by 4 um, for less overlap: their gate current flows into the gate, the balancing pair dropped 350 and 157 mV, and OUT's offset reached 645 and 606 mV.
3. A thick-oxide sg13_hv_nmos pair of 10 um by 1 um: no gate current and 0.07 mV at OUT at tt and fast_hot without mismatch, but no operating point at slow_cold, where its gate-source voltage leaves the tail no headroom below VCM, as the front end architecture says.
4. An LV PMOS pair of 2 um by 2 um over an NMOS mirror: its gate current pulled the balancing node 0.44 V down at fast_hot, and tt and slow_cold had no operating point.
5. PMOS mirror and output devices of 0.5 um by 10 um, which lower the pair's drains by about 0.1 V, with the 0.5 um by 2 um pair: 27.1 mV at fast_hot, 9.2 mV at tt and 15.0 mV at slow_cold, but 3 of the 30 slow_cold samples found no operating point with any gmin stepping factor (the input nodes fell to about 6 mV). With the 0.5 um by 1 um pair it gave 49.7 mV at fast_hot.

Attempt 5 lost its operating points at reltol 1e-4, where gmin stepping also failed in samples of the design as built (see Operating points lost to gmin stepping); it has not been run again at reltol 1e-3. OUT's offset stays listed in signoff/pending. What is left is a gate current far below the pair's linear current at every corner, for example cascodes that hold the input pair's drains near its gates, a feedback pair that conducts alike both ways, or a trim.

## Units out of use brought supply ripple onto INV
With the gain code built, the C_f2 units out of use rest on VCM, which carries half of the supply ripple. At code 01 the 4 pF unit out of use coupled it onto INV at the full stage-2 gain, and the supply rejection at 50 Hz fell from 82 to 95 dB to 58 dB at tt (psrr_db of `signoff sim signoff/lecbio.toml ac --corner tt`). By the same ratio code 11 gives about 53 dB. A filtered copy of VCM for the units out of use, a hundred or two hundred pair units on VG2 into 2 to 4 pF, cured the ripple but left the operating point at code 11 unsolvable at tt and 0 C in every gmin stepping factor, with thin- and thick-oxide switches, with a nodeset, with rshunt and with the pair's gate on VSS. With VCMQ tied to VCM the same netlist settled. The units out of use therefore rest on VCM itself, and NINP now takes 0.78 of its 4.78 pF from VCM, the share of INV's capacitance that the units out of use take at code 01, so the ripple cancels at OUT there. The ac bench then reads 73.9 to 76.7 dB at tt, and the gain_codes bench prints the supply rejection of the other codes (psrr_00_db, psrr_10_db, psrr_11_db), about 55 to 70 dB.

## Code change stopped the transient
A transient that changes the gain code under a signal (benches/code_change.sp) stopped on too small a timestep at the edge at tt whenever the second-stage replica in lecbio_prbias was switched at its drains, and also with the groups switched at their gates from a CMOS pull-up to VDD. Edges of 100 us to 20 ms in up to twenty pieces, trapezoidal integration, itl4 of 100 and 500, chgtol, rshunt, KLU, a larger gmin, a pad capacitance and a source resistance on IREF, and larger wire loads on the replica's pA nodes changed nothing. The groups now keep their drains on D2 and take their gates either from VG2 through a thick-oxide NMOS switch or from VDD through a thick-oxide PMOS on the same enable line. An NMOS pull-up on the complementary line, the first fix, held a group out of use only about 0.1 V above VCM; the PMOS pull-up is 10 um long, so that the current that it passes with the switch while the line crosses mid-rail stays near 10 nA for a few ns and barely moves VG2, and the transient then runs (code_change bench at tt: 0.35 and -1.51 mV). The pin edge is 1 us, so that both decoders switch in one step of the transient. A group with its gate on VCM, as first drawn, leaked more than the pA reference at fast_hot and turned VG2 off at codes 00 to 10, which the model fit found.

## Tuning ratio short of 10 at fast_hot
The stretch row fhp_tuning read 9.78 at fast_hot (`signoff run signoff/lecbio.toml` at commit 11e3114), because junction leakage holds the hot pseudo-resistance at the default low while the tail of lecbio_prbias adds only 20 times the floor current at VCTRL = VDD. The one recorded attempt doubled the tail to 2 nA. With the code-switched replica of stage 2 already in place, `signoff sim signoff/lecbio.toml tune --corner tt,slow_cold,fast_hot` gave 12.7, 21.7 and 21.0 before the change and 23.0, 40.3 and 40.5 after it at fast_hot, slow_cold and tt, and the default corner fhp_a_hz moved by less than 0.2 %. The change was taken. With the final gate-bias groups the sign-off at commit a2406e2 reads 18.2 at fast_hot and 40.5 at tt.

## Upper corner lower at the high gain codes
At code 11 the high-mode upper corner lies 6 to 8 % below code 00 (gain_codes bench, tt, 0 and 70 C), where the front end architecture expected 2 % from the stage-2 closed-loop bandwidth of 1.65 kHz at tt. With 1 pF of feedback the virtual ground at INV is weaker, so the stage-2 input loads the preamp differently and the preamp's own corner falls by about 4.6 % (209.8 against 219.9 Hz at tt on a debug run of the whole front end), while the stage-2 pole costs the rest. The windows of the specification still hold at every code, and the lowest high-mode corner, at slow_cold and 70 C at code 11, is 160 Hz.

## Operating points lost to gmin stepping
The cmrr bench found no operating point at rest in 4 of 30 mismatch samples at slow_cold (samples 4, 9, 23 and 25, `signoff sim signoff/lecbio.toml cmrr --corner slow_cold` on the tree of commit 2657746 with the settle steps of the small-signal benches taken out), and the same samples failed at code 11 in the `make mismatch` run recorded before commit c551eea. Every gmin stepping factor from 1.5 to 1000, spice3 gmin and source stepping, nodesets on 37 nodes at their rest levels and a gmin of 1e-12 all ended in ngspice's transient fallback with NINP near 77 mV. Holding NINP at VCM with a source let the point settle with 3 fA through the source, and a DC sweep of that source showed a single rest level, so the circuit has one operating point there and the stepping path has a fold: the stage-2 loop loses its solution when NINP passes 0.30 to 0.34 V on the way up. The first Newton iteration from zero never converges in these decks, because the kit's compact models limit no voltage step and it ends in NaN, so every point comes from gmin stepping. The sign-off took operating points at reltol 1e-4. At reltol 1e-3 the four samples settle in the first attempt, with 1800 to 2300 iterations, and nine samples that settled in both runs give the same CMRR within 0.003 dB (the same command before and after the change). The sign-off configuration now takes reltol 1e-3 and noopiter, the transient benches keep 1e-4 for their own runs, and one cmrr corner costs about 5 CPU minutes against 41 before.

## Code-change jump read with the drift
At fast_hot the code_change bench read OUT's jump from 01 to 11 as 32.05 mV, past the project's 30 mV row (`signoff sim signoff/lecbio.toml code_change --corner fast_hot` on the tree committed as c551eea, before its change to this bench). The bench took the jump as the mean of one signal period after the change less that before it, and OUT drifts from the change on, by 254 mV in 2 s there, as the gate-current drops of stage 2 rebuild with the new pseudo-resistance: the period after the change held about 24 mV of that drift. The bench now takes the drift's slope from the next period and reads the jump back at the change instant, 19.9 mV at fast_hot (signoff run at commit a2406e2); the drift stays printed as level_11_mv. The drift itself belongs to OUT's offset, which signoff/pending lists.


## Pad capacitance on IREF stopped the transient
A 1 pF capacitor from IREF to VSS in benches/fixture.sp, for the pad and bench wiring, stopped the tran bench at slow_cold on too small a timestep with trouble at node iref (.ci/run on a fresh clone at commit 2657746), while it changed nothing in the small-signal benches. IREF is the gate of a diode stack fed with 100 nA; why the capacitor there stops the step was not traced further. The fixture has no capacitor on IREF again, and the tran bench runs at every corner (signoff run at commit a2406e2).

## Thin-oxide gate on the preamp output
The first window comparator of lecbio_satdet compared VPRE with VREF through a thin-oxide PMOS of 20 um2 with its gate on VPRE. Its tunnelling current loads the preamp output, whose output resistance in low mode is some GOhm: the whole front end's low-mode gain fell from 51.93 to 51.52 dB at tt, 70 C, 1.32 V (a run of the ac bench's netlist with the satdet's gate moved to VREF read 51.93 dB), and the thin-oxide gate current is about 14 times larger at fast_hot. Only thick-oxide gates now touch VPRE: the high window compares VPRE with a level Y1 = VREF + VSG(thick) - VSG(thin) made on a driven node (benches/blocks/satdet.toml).

## Restore switch too slow at slow_cold
With a minimum PMOS (0.3 um) beside the minimum NMOS, S1 measured 65.4 MOhm at slow_cold, 0 C, 1.08 V, against the front end architecture's 58 MOhm (`signoff sim benches/blocks/switches.toml restore_switch --corner slow_cold --at vdd=1.08 --at temp=0,70`). The PMOS, whose well sits on VREF and which therefore leaks nothing into the node, is now 1 um wide: 53.2 MOhm, and the node's leakage at fast_hot is still the NMOS's 0.79 fA.

## Drawn restore switches failed DRC
The first drawing of S1, S2 and the plate switch failed the kit's Metal1 space rule (M1.b, 48 places) and Metal2 minimum area (M2.d, 16 places). With gates of 0.4 to 0.6 um the generator's gate contact pad comes within 0.12 um of a pin jog that starts on the gate's side of the contact, and the gate contacts of short devices carry less than 0.144 um2 of Metal2. The jogs of these devices now start on the outer half of the pin, and both gate contacts get a Metal2 pad of 0.16 um2 (`make layout` and `signoff run signoff/lecbio_preamp_core.toml`).

## Plate switch row over the area budget
The first plate switch row, placed above the FB line, made the core 226.2 by 265.4 um, 60031 um2, past the front end architecture's 0.06 mm2. The row now starts just above the PMOS mirror, which gives 226.2 by 261.2 um.

## Long reference stacks stopped the operating point
The first lecbio_restore made its 0.42 nA ramp currents from 24 reference units in series on IREF. In the whole front end the operating point at tt, 0 C, 1.08 V then ended in gmin and source stepping failures and ngspice's transient fallback, and with the 24-unit stacks shortened to four it settled at once (runs of the ac bench's netlist with lecbio_restore connected). The ramps and the plate delays now take their currents from one four-unit copy through PMOS and NMOS mirrors, each sink a single device, and no switch isolates a sink from its ramp node.

## Plate charge moves VCM
In a restore every C_f2 unit's plate moves from OUT to VCM, and a unit in use carries its share of OUT's distance from VCM onto VCM: up to 8 pF at 0.5 V after an electrode step. VCM is a divider of two diode stacks carrying a few nA, so that charge moves it by far more than the pulse can restore, and with it the gate bias of lecbio_prbias and the rest level that S3 and S4 clamp to. A transient of the front end at tt with ideal phase sources on stage 2 (both plates and S3, S4) stopped on too small a timestep at the plates' edge, and the same run with a 100 pF capacitor added on VCM ran through; with S3 and S4 alone switched it ran without the capacitor. The preamp's plate does the same to VREF on a smaller scale (200 fF). The fix, a reference for the plates that can take the charge, is not built; signoff/pending lists it.

## Restore path left out of the front end
With lecbio_restore and lecbio_satdet connected in lecbio_frontend (RESTORE and SAT as pins), the transients of the whole front end that cross a large event stopped in ngspice on too small a timestep, mostly with trouble reported at node iref: the model bench's electrode step stopped at the step's first 0.1 ms piece at all three corners (10.09 to 10.12 ms), which voids the model rows; benches for the restore rows stopped at the RESTORE edge or at the step, the power-up bench 0.55 ms into the supply ramp, and a SAT-delay bench at the step (`signoff sim` on the working tree with both blocks connected, not committed). Runs of these netlists at tt changed outcome with changes elsewhere that have no bearing on the event (a 100 fF capacitor on a mirror gate, removing one comparator, a wider sink), so no single cause was found. Recorded attempts at tt, each a 20 ms run: RESTORE edges of 1 us, of 100 us and of twenty 50 ns pieces; gear, trapezoidal and first-order integration; a maximum step from 2 ms to 20 us; itl4 of 100 to 1000; KLU; pivrel 0.1 and pivtol 1e-20; rshunt 1e14 and 1e16; abstol 1e-14 with chgtol 1e-16; gmin 1e-15 and 1e-12; reltol 3e-3 and 1e-2; 1 kOhm in series with each phase line; a thick-oxide input buffer; the reference taken from the tail gate instead of IREF; capacitors on VCM and VREF. With neither block connected and the restore switches held, the first 50 ms of the model bench's step ran past the edge at tt, while lecbio_satdet alone connected stopped it there. With both blocks connected the operating points also took about four times longer (the cmrr bench at slow_cold took 9.6 minutes for 30 samples on two cores). The front end therefore holds the restore switches of the core and of stage 2 in their resting state, and lecbio_restore and lecbio_satdet stand as blocks with their own benches; signoff/pending lists the rows of the restore path. One later trial points at the cause: with every stack of four reference units in lecbio_satdet (its quarter sinks on IREF) replaced by a single device on a mirror diode fed from the satdet's own PMOS reference, the first 50 ms of the model bench's step ran past the edge at tt with lecbio_satdet connected and without a transient fallback (a run of that deck on the working tree, not committed). With that change and lecbio_satdet connected, a SAT-delay bench at tt then ran three of its four steps (SAT 0.09 to 0.12 ms after the step) and stopped at the fourth, the -300 mV step at code 11, on too small a timestep at node iref (a `signoff sim` run on a copy of the working tree, not committed), so the change is not taken.
