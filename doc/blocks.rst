Blocks and timing
=================

The converter is a fully differential cyclic ADC built around one sample-and-hold (S/H) and one open-loop residue amplifier.
Each leaf cell is an xschem schematic in ``xschem/`` and is netlisted into ``build/xschem/CELL.spice`` by ``make netlists``.
The levels above the leaf cells are hand-written SPICE in ``spice/``.
All digital controls are 0 to vdd levels, active high, and every switch gate is driven by ``phase_drv``.

Conventions
-----------

========================= ==========================================================
Item                      Value
========================= ==========================================================
Supply                    vdd 1.71 to 1.89 V, vss 0 V
References (pins)         vrefp 1.3 V, vrefn 0.5 V, vcm 0.9 V, VR = vrefp - vrefn
Input                     vinp/vinn about vcm, full scale +-VR differential
Residue amplifier input   common mode 0.8 V (OTA output)
Residue amplifier output  common mode 0.9 V, +-VR differential
Bias currents             20 uA each, sourced by ``bias`` into an NMOS diode inside the block
Clock                     200 MHz, tick 5 ns, frame of 20 ticks
========================= ==========================================================

Cells
-----

The ports are listed in netlist order.

bias
   ``vdd vss vrefp vrefn ib_ota ib_res ib_err vcmo``.
   Constant-gm reference on res_high_po with its own start-up.
   ``ib_ota``, ``ib_res`` and ``ib_err`` each source 20 uA from PMOS mirrors into the receiving block's NMOS diode.
   ``vcmo`` is the OTA's output common-mode reference, 0.8 V, taken from a res_high_po divider between vrefn and vrefp and decoupled by a MIM capacitor.

bootstrap_sw
   ``vdd vss on in out``.
   One per side.
   The switch conducts while ``on`` is high.

sha_ota
   ``vdd vss vip vin vop von vcmo ib az azb ck1 ck1b ck2 ck2b``.
   Folded-cascode OTA, v(vop) - v(von) = -A (v(vip) - v(vin)).
   While ``az`` is high, vip is shorted to vop and vin to von (auto-zero, unity feedback).
   The switched-capacitor CMFB holds the output common mode at ``vcmo``; ``ck1`` and ``ck2`` are non-overlapping 200 MHz phases.

sha_bank
   ``vdd vss sigp sign bp bn vip vin vop von dacp dacn vcm smp smpb top topb tie tieb hold holdb rst rstb``.
   Cs and Cd, 0.8 pF MIM each side, with their switches.
   ``bp``/``bn`` are the bottom plates of Cs (the sampling nodes).
   ``smp`` closes the bank's own input switch from sigp/sign, a transmission gate of an nfet_01v8_lvt W=4 L=0.15 and a pfet_01v8_lvt W=8 L=0.35 each side; bank B samples the residue through it, and bank A, whose sampling nodes are driven by the bootstrapped switches, keeps it open.

   ===== ===================================================================
   smp   input switch sigp/sign to bp/bn
   top   top plates to the OTA inputs (vip, vin)
   tie   top plates to vcm
   hold  Cs bottom plates to the OTA outputs (vop, von), Cd bottom plates to dacp/dacn;
         while hold is low the Cd bottom plates sit at vcm
   rst   Cs bottom plates to vcm
   ===== ===================================================================

sha_dac
   ``vdd vss t1 ... t14 ovr ovrb ovp ovnb tap2 tap4 ... tap30 dacp dacn``.
   ``t1`` to ``t14`` are the comparator outputs in rising threshold order (``tk`` high when the input lies above threshold k).
   Each passes a gate that forces it while ``ovr`` is high, and the gated line and its complement drive the tap tree.
   Tap 2k + 2 of dacp is reached through two switches, on when t(k) is high and t(k + 1) is low, so for a clean code the outputs are dacp = tap(16 + 2D) and dacn = tap(16 - 2D) with D = (t1 + ... + t14) - 7.
   While ``ovr`` is high the gates force t1 to t6 high, t9 to t14 low, t7 high unless ``ovn`` and t8 high with ``ovp``, which is the code of D = +1, 0 or -1 on the same tree.

ref_string
   ``vrefp vrefn vss tap1 ... tap31``.
   32 equal res_high_po segments, tap k at vrefn + k VR / 32.

comparator
   ``vdd vss inp inn refp refn clk outp outn``.
   StrongARM latch with an SR output latch.
   On the rising edge of ``clk`` it decides whether v(inp) - v(inn) > v(refp) - v(refn), and holds the result (outp high, outn low) until the next decision.
   Comparator k (k = 1 to 14) has its threshold at (2k - 15) VR / 16, from taps 16 + (2k - 15) and 16 - (2k - 15).

sub_mux
   ``vdd vss sp sn rp rn sel selb op on``.
   Input selection of the sub-ADC: op/on follow sp/sn (bank A's sampling nodes) while ``sel`` is high, rp/rn (the residue amplifier's output) otherwise.

resamp
   ``vdd vss vip vin vop von vctrl trim3 trim2 trim1 trim0 ib vcm``.
   v(vop) - v(von) = +G (v(vip) - v(vin)), G near 8, rising with ``vctrl``, the gate of the triode degeneration.
   ``trim3..0`` set the binary-weighted res_high_po degeneration trim (static logic levels).
   The output common mode is held at ``vcm`` by its own continuous CMFB.

cal_sw
   ``vdd vss rop ron dacp dacn bp bn vcm vrefp vrefn eip ein cs csb c1 c1b c2 c2b ev evb tie tieb``.
   Calibration switches and capacitors.
   ``cs`` connects the DAC outputs to bank A's sampling nodes (bp, bn).
   ``c1`` and ``c2`` sample the residue amplifier's outputs (rop, ron) onto the first and second frame's storage capacitors, each through a switch equal to bank B's input switch.
   The c1 and c2 switches are the same transmission gates as bank B's input switch (nfet_01v8_lvt W=4 L=0.15, pfet_01v8_lvt W=8 L=0.35), so that the residue amplifier sees its conversion load and timing.
   ``tie`` is bank B's b_tie.
   Each frame's storage capacitors have top plates of their own, tied to vcm while tie and their c1 or c2 are both high, so that they are sampled when tie falls at R(15), through the frame gates about 0.22 ns after bank B's own tie gates open, and before c1 or c2 opens.
   eip/ein are held at vcm while tie is high.
   ``ev`` joins the tops onto eip/ein and connects the storage and 2 VR reference capacitors so that v(eip) - v(ein) moves by -alpha ((rop1 - ron1) - (rop2 - ron2) - 2 VR).

erramp
   ``vdd vss eip ein vctrl ib eaz eazb upd updb``.
   Error amplifier with an NMOS input pair under lvt cascodes and a PMOS mirror load, auto-zeroed while ``eaz`` is high, with its non-inverting gate at vctrl so that its output starts each update at vctrl.
   The cascode gates sit on a quarter-current mirror leg into a diode above the tail, so they follow the input common mode without a connection to vctrl.
   During ``upd`` it works as a transconductor that charges the MIM filter capacitor on ``vctrl`` through the filter resistor, so an update moves vctrl by gm times the input error times the window over the capacitance.

phase_drv
   Inverter chains from the logic's phases to the switch gates (true and complement), the delayed comparator edge and the CMFB clocks.

Frame
-----

R(t) is the rising clock edge that starts tick t, F(t) the falling edge 2.5 ns later.
The table gives the logic's phases in a conversion frame.

======= ================= ==========================================================
Phase   High              Function
======= ================= ==========================================================
a_smp   F(0) to F(8)      bootstrapped switches on; the sub-ADC sees bank A (sel)
a_top   F(0) to F(15)     bank A top plates on the OTA
az      F(0) to R(8)      OTA auto-zero; its opening is the sampling instant
a_hold  R(9) to F(15)     bank A flipped around the OTA, Cd at D1
a_rst   R(16) to R(0)     bank A reset (rst and tie)
b_rst   R(1) to R(8)      bank B Cs bottom plates to vcm
b_tie   R(1) to R(15)     bank B top plates to vcm; its opening samples the residue
b_smp   F(8) to F(15)     bank B input switch from the residue amplifier
b_hold  R(16) to F(0)     bank B flipped around the OTA (top and hold), Cd at D2
cmp     R(t) to F(t)      comparators fire at t = 0, 8, 15, delayed by about 0.4 ns
======= ================= ==========================================================

In a calibration frame a_smp and b_smp stay low and b_hold is not used.
The logic captures D1 at R(15), D2 at R(0) and D3 at R(1), the last rising edges before the comparators fire again, so a decision that resolves late moves the DAC and the code together.
The DAC is overridden from F(0) of the first calibration frame to F(0) of the next converting frame (ovr), with ovp (first frame) or ovn (second frame) high from F(0) to F(8).

======= ============================== ================================================
Phase   High                           Function
======= ============================== ================================================
cs      F(0) to F(8)                   the DAC's +1 or -1 level onto bank A
c1      F(8) to F(15), first frame     first storage capacitors track the residue
c2      F(8) to F(15), second frame    second storage capacitors track the residue
eaz     F(0) first frame to R(16)      error amplifier auto-zero
        second frame
ev      F(16) to R(0), second frame    storage and reference capacitors summed
upd     R(17) to F(19), second frame   error amplifier drives vctrl through the filter
======= ============================== ================================================

Levels
------

The hand-written levels in ``spice/`` have these ports.

sha (``spice/sha.spice``)
   ``vdd vss vinp vinn rop ron vop von dacp dacn vcm vcmo ib sap san a_smp a_smpb a_top a_topb az azb a_hold a_holdb a_rst a_rstb b_smp b_smpb b_tie b_tieb b_hold b_holdb b_rst b_rstb ck1 ck1b ck2 ck2b``.
   Two bootstrap_sw (vinp to sap, vinn to san, on = a_smp), sha_ota and the two sha_bank instances.
   Bank A: sigp/sign at vcm, smp low, bp/bn = sap/san, top = a_top, tie = rst = a_rst, hold = a_hold.
   Bank B: sigp/sign = rop/ron, smp = b_smp, top = hold = b_hold, tie = b_tie, rst = b_rst.

gain_core (``spice/gain_core.spice``)
   ``vdd vss vip vin rop ron vctrl trim3 trim2 trim1 trim0 ib_res ib_err vcm vrefp vrefn dacp dacn sap san cs csb c1 c1b c2 c2b ev evb eaz eazb upd updb tie tieb``.
   resamp, cal_sw and erramp.

sub_adc (``spice/sub_adc.spice``)
   ``vdd vss vrefp vrefn sp sn rp rn sel selb clk t1 ... t14 t1b ... t14b tap2 tap4 ... tap30``.
   ref_string, sub_mux and the 14 comparators, each a separate instance; the even taps go to sha_dac.
   ``tk``/``tkb`` are comparator k's outp/outn.
