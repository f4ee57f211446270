"""Hand analysis as code: the regulator's figures from first-order formulas over ngspice operating
points, each printed beside an independent simulation and held to a band (the product brief,
Requirements item 1: hand analysis as code).

    python -m gapass.hand --size dll-2mA --out build/dll-2mA/hand.txt      (make hand)
    python -m gapass.hand --inputs hand.json --out x.txt [--plant KEY=FACTOR]   (no ngspice)

Inputs (gapass.hand_decks), all measured: every MOS's .op fields at its own W, L and bias in the block
at spec.yaml's typical corner (VIN nominal, ideal VREF, no load and Imax; read as
@n.xdut.xm<name>.nsg13_lv_<kind>[field], PMOS as magnitudes): ids, vgs, vds, vth, vdss, gm, gmb, gds,
cgg (intrinsic only), the overlaps cgsol / cgdol, cdg (intrinsic gate-drain), cjd; lambda = gds/Id.
Element values alone: rhigh by .op at 0.1 V (27 and 125 C), cap_cmim by .ac; the kit's mismatch
coefficients from its model file (sg13g2_moslv_mismatch.lib); an rhigh segment's sigma(R)/R from 200
drawn copies.

Two overdrives exist: Vgs - Vth from the .op, and the effective Vov = 2 Id/gm. The EA devices sit in
weak or moderate inversion (gm/Id 15..30 /V at dll-2mA): Vgs - Vth is near zero or negative there,
and a square-law gm = 2 Id/(Vgs - Vth) would be many times off, while Vov = 2 Id/gm makes gm = 2 Id/Vov
hold by construction. So every formula that needs an overdrive for a gm (paper eq. (1)'s Vov2) uses
2 Id/gm, and gm itself comes from the .op. Vgs - Vth is used where the square law is meant: the pass
device in triode at dropout (strong inversion, Vsg - |Vth| 0.3-0.5 V).

Names, paper (the reference paper, "Design of Low Voltage Low Dropout Regulator" by Patil and
Kulkarni, section CIRCUIT REALIZATION AND SIMULATION RESULTS, its M_EA1-M_EA9 and eq. (1)) against
ours (gapass/cells/ea.py, gapass/ldo.py):

    paper            ours                      role
    M_EA1, M_EA2     EA1 (gate VREF), EA2 (fb) NMOS input pair: gm2, Vov2 = 2 Id2/gm2
    tail             EAT                       mirrors the bias cell's NMOS reference (gate nbias):
                                               BN1 in the threshold-referenced cell (7 copies of its
                                               geometry), BD in a beta multiplier
    M_EA4, M_EA5     EA3 (x), EA4 (y)          PMOS diodes
    (splitting)      EAS1, EAS2                PMOS sources beside the diodes (gate pbias, mirroring
                                               BP): take s of Id2
    M_EA7            EA6                       pull-up, mirrors y to the gate: r_O7 -> ro6
    M_EA9            EA8 (cascode EA8C)        pull-down: r_O9 -> Rdown = ro8 + ro8C + (gm+gmb)8C ro8C ro8
    (x path)         EA5 -> EA7C/EA7 -> EA8    x mirrored into the pull-down (wide-swing cascode, EAR),
                                               EA5 through its PMOS cascode EA5C (gate ea_cb: EAB1,
                                               EAB2, EABN; cells/ea.py), M = (W/L)8/(W/L)7 = 0.98
    A                B = gm6/gm4 (= W6/W4)     current ratio first to second stage, on (1-s) Id2
    M_P              P1..PN                    pass units: gm_p = sum gm, ro_p = 1/sum gds
    R1, R2           DT*, DB*                  rhigh divider, beta = Rb/(Rt + Rb)
    (bias, not in    BN1, BN2, BP, BP1, BR, BS threshold-referenced cell (gapass/cells/bias.py): BR = Rs
     the paper)                                from nbias to VSS, driven by BN2 from the PMOS diode BP
                                               (pbias); nbias is BN1's gate, BN1 sinks BP1's copy of the
                                               current at bias_na, which drives BN2's gate: Ib = Vgs(BN1)/Rs.
                                               BS (source VIN, gate VOUT) is the start-up, a few nA into
                                               bias_na in regulation. (The beta-multiplier branch of the
                                               code, BD/BN with Rs in BN's source, serves the other cell.)

Formulas (state: no load or Imax; the benches load with an ideal current source, so the load adds
no conductance):
 1 EA gain. Gm = (gm2/2)(gm6/g_y + M gm5/g_x): each half's signal current meets everything on its
   node, g_y = gm4 + gds4 + gds_S2 + gds2 (the splitter's gds takes a share once (1-s) Id2 is small),
   M = (W/L)8/(W/L)7. A_EA = Gm (ro6 || Rdown). Without splitting, predicted from the same .op: the
   diode and output currents grow 1/(1-s), s = 1 - Id4/Id2, so with lambda held ro6, ro8, ro8C shrink
   by (1-s), gm4, gm6 grow 1/(1-s), the cascode's gm as sqrt(I), and the splitter's gds leaves g_y;
   boost = A_EA/A_EA,nosplit. Paper eq. (1): A_EA0 = 2/(Vov2 lambda9) = gm2 A r_O9 with r_O7 || r_O9
   ~ r_O9: the output device with the smaller r_O. In ours the cascode makes Rdown ~ 20 ro8, so
   that device is the pull-up EA6 and lambda9 is EA6's (paper M_EA9's role, our EA6's device);
   lambda and Vov2 from the no-split variant's .op (eq. (1) is the EA without splitting), against
   the no-split .ac.
 2 Loop gain at DC: T0 = A_EA gm_p R_out beta, R_out = R_div || ro_p.
 3 Dominant pole (the gate, Miller): p1 = 1/(2 pi R_EA (C_g + C_M (1 + gm_p R_out))), R_EA = ro6 || Rdown,
   C_g = sum (cgg + cgsol) of the pass (gate to VIN) + the EA output drains, C_M = Cc + sum (cgdol + cdg).
   First-order UGF = beta Gm/(2 pi C_M) and the product T0 p1 are printed for information.
   The loop: nodal analysis of the gate and VOUT, the EA a current Gm(s) beta(s) v_o into the gate:
     Y_g = 1/R_EA + s C_g,   Y_M = s Cc/(1 + s Rz Cc) + s Cgd,   Y_o = gds_p + Y_div + s (C_out + sum cjd)
     Y_div = (G_t + s Cff)(G_b + s C_fb)/(G_t + G_b + s (Cff + C_fb)),
     beta(s) = (G_t + s Cff)/(G_t + G_b + s (Cff + C_fb))         (C_fb: EA2's gate)
     Gm(s) = (gm2/2)(gm6/(g_y + s C_y) + M gm5 H_m(s)/(g_x + s C_x))  (C_y holds CY: the y half rolls
        off from g_y/(2 pi C_y); C_x, C_y: gates, drain junctions and cap_cmim on the node)
     H_m(s) = 1/(1 + s (C_zb + C_z (1 + R_EAR gm7))/gm7 + s^2 R_EAR C_z C_zb/gm7): the x path's
        wide-swing mirror, EA5 into ea_z (C_z), EAR on to ea_zb (C_zb), where EA7's gm sinks it
     det = (Y_g + Y_M)(Y_o + Y_M) + Y_M (gm_p - Y_M),      T(s) = Gm beta (gm_p - Y_M)/det
   UGF where |T| = 1; PM = 180 + arg T(UGF) = 90 + the phases at UGF of T's three factors, each
   printed with the poles and zeros it holds: Gm (CY on the y half, the mirror pole on the x half),
   beta (Cff zero 1/(2 pi Rt Cff), pole 1/(2 pi (Rt||Rb)(Cff + C_fb))), the Miller stage (its
   local pair and the Rz-Cc zero z = 1/(2 pi Cc (Rz - 1/gm_p)), left half plane when Rz > 1/gm_p).
   Local loop (gate -> gm_p -> VOUT -> Cc, Rz -> gate) with the EA output open (1/R_EA = 0):
   det (1 + s Rz Cc)/s = a0 + a1 s + a2 s^2 with C_M = Cc + Cgd, C_o = C_out + sum cjd + Cff, G_o = 1/R_out:
     a0 = C_g G_o + C_M (G_o + gm_p)
     a1 = C_g C_o + C_M (C_g + C_o) + Rz Cc C_g G_o + Rz Cc Cgd (G_o + gm_p)
     a2 = Rz Cc (C_g C_o + Cgd (C_g + C_o))
     wn = sqrt(a0/a2),   zeta = a1/(2 sqrt(a0 a2))
   With Rz -> 0 it falls apart into the output pole p2 = a0/a1 ~ gm_p/(C_o + C_g + C_g C_o/C_M), and
   for zeta >> 1 into p2 and the gate-Rz pole p3 = a1/a2 ~ 1/(Rz C_g). Printed for information beside
   the nearest Zout resonance: it is not the closed-loop pair, since the regulation loop still has
   |T| of order 0.1-1 there and moves it. Damping, the gated row: the bench's own reader
   (gapass.damping) on the model's closed-loop Zout = (Y_g + Y_M)/(det (1 + T)), against the bench's
   damping figure.
 4 Dropout at Imax, slow-hot (mos_ss, res/cap typical, 125 C; fs, NMOS fast and PMOS slow, beside it):
   the pass units in triode, I = k ((Vsg - |Vth|) Vsd - Vsd^2/2), k = gds0/(Vsg - |Vth| - Vsd) from one
   unit's .op at Vsd = 5 mV and Vsg = VIN - Vg, Vg the gate where the block's VIN sweep crosses the
   spec's dropout point (the EA's lowest). With VIN = VOUT + Vdo: I/N = k (Vov0 Vdo + Vdo^2/2),
   Vov0 = VOUT - Vg - |Vth|, Vdo = -Vov0 + sqrt(Vov0^2 + 2 I/(N k)), I = Imax + the divider's; the
   width for the spec's dropout limit: W = I W_unit/(k (Vov0 Vdo + Vdo^2/2)). Leakage: ff, 125 C,
   VIN max, N times one unit's current with the gate at the EA's highest reach (the block's gate with
   VREF at 0) and Vsd = VIN - VOUT, against the divider current there (a bound, not a ratio: the
   EA must keep the pass conducting the divider's current; leakage above it lifts VOUT). The gate
   then sits Vsg = (VIN - Vg,high) + n Vt ln(I_div/I_leak) below VIN (up the unit's subthreshold
   slope, n Vt = Id/gm at Vg,high), which is also the pull-up EA6's Vsd: against the block's gate.
 5 IQ by branch, no load: the bias cell (threshold-referenced, the drawn one: Ib = Vgs(BN1)/Rs, the
   current of BP, BN2 and Rs, Vgs from BN1's .op and Rs measured alone; beta multiplier with BN's
   bulk at VSS: Ib = n Vt ln K/Rs, n = Id/(gm Vt) of the diode BD, which folds moderate inversion
   into n), its PMOS mirror BP1 (BP1 -> BN1 at bias_na; the start-up BS adds a few nA there, left
   out), the EA tail (EAT over the reference BN1, whose current is BP1's), the splitters (EAS over
   BP, carrying Ib), each mirror its drawn W/L ratio with lambda over the Vds difference,
   I_out = I_in (W/L ratio)(1 + lambda_out (Vds_out - Vds_in)); s = I_split/(I_tail/2); the output
   branches (1-s) I_tail/2 each times their mirror ratio; the divider VREF/Rb; the pass adds nothing
   (at no load it carries the divider's current). At 125 C: threshold-referenced Ib ~ (Vgs +
   dVth)/Rs(T), dVth BN1's Vth shift in the hot .op (its overdrive held); beta multiplier
   Ib ~ T/Rs(T) (n held); the divider ~ 1/R(T); Rs measured at both.
 6 VOUT sigma: input-referred EA offset, summed in squares over the matched pairs (EA1/EA2,
   EAS1/EAS2, EA3->EA5, EA4->EA6, EA7->EA8): sigma_dVt gm_i/Gm_i and sigma_beta Id_i/Gm_i, where
   sigma_dVt = sqrt(sa^2 + sb^2), sa = A_VT/sqrt(m W L) (factuo the same with A_beta), gm_i the gm
   of the pair's output device, Gm_i = gm2 for the pair and the splitters (they inject where the
   pair does) and Gm for the mirrors; VOUT sigma = sqrt((Vos/beta)^2 + (VOUT (1-beta) sqrt(sRt^2 +
   sRb^2))^2), sRt = sigma_segment/sqrt(n_top).
 7 PSRR at Imax, spec.yaml's frequency: v_o/v_in = H_ff/(1 + T), T the model above, H_ff the same
   two nodal equations with the loop open (the EA's differential signal zero) and VIN driving:
     (Y_g + Y_M) v_g - Y_M v_o = J_g v_in,   (Y_o + Y_M) v_o + (gm_p - Y_M) v_g = J_o v_in
     H_ff = ((Y_g + Y_M) J_o - (gm_p - Y_M) J_g)/det,   v_g/v_in = ((Y_o + Y_M) J_g + Y_M J_o)/det
     J_o = gm_p + gds_p + s cjd   (the pass, source and bulk on VIN)
     J_g = gds6 + gm6 u_y - M i5 H_m(s) + s C_gvin
   (the pull-up EA6 from VIN: its gds, and gm6 times y's Vsg ripple; the x path's pull-down; the
   pass gate's capacitance to VIN; Y_g holds gds6 too, so EA6 adds gds6 (v_in - v_g)). The EA's
   nodes, per volt of VIN:
     tail     a_t = (gds1 + gds2 - gm_T a_n)/(gm1 + gm2 + gmb1 + gmb2 + gds1 + gds2 + gds_T)
              (the pair's drains sit on x and y, which follow VIN within 2 %: their gds lift the
              tail against the pair's gm; the pair's gates sit on VREF and the held fb)
     i_T      = gm_T a_n + gds_T a_t   (EAT's current ripple; the pair shares it, i_T/2 a side)
     u_y      = (i_T/2 - gm_S (1 - a_p) + s C_y0)/(gm4 + gds4 + gds_S + s (C_y0 + C_y1)),  u_x alike
              (u = Vsg ripple of the diode's node: the half-tail's ripple and the splitter's, gm_S
              times pbias's shortfall 1 - a_p, against the diode and splitter conductance to VIN;
              the node's capacitance (C_y of item 3) split by where each element's other plate
              sits: a gate's cgg + cgsol at its source, its cgdol at its drain, a drain's cjd at its
              bulk, a cap_cmim at its other pin; C_y1 where that node follows VIN (VIN, pbias, x, y,
              the pass gate: the PMOS gates and junctions), C_y0 where it is held (CY to VSS, EA2's
              drain): only C_y0 carries displacement current as VIN moves the node)
     i5       = gm5 u_x + gds5 (1 - a_m)
     a_m      = (gm5 u_x + gds5 + gm_5C a_cb + gmb_5C)/(gm_5C + gmb_5C + gds_5C + gds5)
     a_cb     = (1 - gm_BN a_n r_st)/(1 + gds_BN r_st),  r_st = 1/(gm+gds)_B1 + 1/(gm+gmb+gds)_B2
              (EA5: its Vsg moves by u_x; its drain ea_m is held by the cascode EA5C (body VIN),
              whose gate ea_cb hangs the diode stack EAB1/EAB2 below VIN, fed by EABN from nbias;
              so EA5's Vsd moves by 1 - a_m, not by all of VIN as when its drain sat on the mirror's
              input: there gds5 was 78 of i5's 600 nA/V and leaving it out read |H_ff| 6.9 dB low,
              since the EA's net current into the gate sets how far the gate overshoots VIN and
              H_ff is the small difference that overshoot leaves)
   a_n, a_p (nbias, pbias over VIN: the bias cell's own supply rejection) are inputs, measured in
   the block by .ac at that frequency with the loop closed, as the PSRR bench runs it
   (gapass.hand_decks: with the pass gate held at AC ground VOUT ripples 11x VIN and the start-up
   BS, gate on VOUT, reverses nbias's ripple). The design relies on the gate following VIN (CY
   holds ea_y so EA6 lifts the gate with VIN; at Imax the gate overshoots VIN by ~gds_p/gm_p so
   the pass's gm cancels its gds): H_ff is a near-cancellation, 2 dB of error in the gate's ripple
   is 6 dB in H_ff. Printed for information beside it: H_ff and the gate's ripple read directly by
   an .ac of the block with the EA's feedback input held (EA2's gate on its own net, L_BREAK to
   the divider tap, C_BREAK to VSS; the EA-to-pass break closed, so the EA's supply currents
   still reach the gate), and the inputs.

Each row: hand, simulated, ratio = hand/simulated, its band and why (BANDS). misses() lists the gated
rows outside their band; analyse(inputs, scale={key: 2}) plants a factor in one formula's result
(tests/test_hand.py, --plant).

This module holds the formulas of items 1 and 4-6 (EA gain, dropout and leakage, IQ, VOUT sigma),
analyse() and the command line; gapass.hand_loop the EA's small-signal parts and the nodal loop model
(items 2-3 and 7: loop gain, poles, UGF, phase margin, damping, PSRR); gapass.hand_table the bands,
the row bookkeeping (Ctx) and the rendering. Their public names are importable from here too."""
import argparse
import json
import math
import sys
from pathlib import Path

# the names not used here (F_GRID, Loop, par, crossing, pm_terms, zout_reading) are imported so that
# they stay reachable as gapass.hand's, as they were before the split
from .hand_loop import (F_GRID, Loop, crossing, ea_parts, par, pm_terms, q_loop, q_psrr,  # noqa: F401
                        wl, zout_reading)
from .hand_table import BANDS, Ctx, misses, render, render_inputs

K_B, Q_E = 1.380649e-23, 1.602176634e-19


# --------------------------------------------------------------------------------------------
# 1 EA gain (the EA's Gm and R_EA: gapass.hand_loop.ea_parts)
# --------------------------------------------------------------------------------------------

def split_fraction(x, st="noload"):
    return 1 - (x.op(st, "EA3", "ids") + x.op(st, "EA4", "ids")) / (x.op(st, "EA1", "ids") + x.op(st, "EA2", "ids"))


def q_ea_gain(x):
    inp = x.inp
    out = {}
    from .hand_decks import F_EA, L_BREAK
    for st in ("noload", "imax"):
        gm_ea, r_ea, _ = ea_parts(x, st)
        out[st] = x.h("a_ea" if st == "noload" else "a_ea_imax", gm_ea * r_ea)
        # the simulated gain is read through the break's inductor: it must look open beside R_EA
        if 2 * math.pi * F_EA * L_BREAK < 100 * r_ea:
            raise ValueError(f"EA output resistance {r_ea:.3g} ohm: the break inductor ({L_BREAK:g} H at "
                             f"{F_EA:g} Hz) no longer looks open beside it; raise hand_decks.L_BREAK")
    s = split_fraction(x)
    gm_ns, r_ns, _ = ea_parts(x, "noload", nosplit_scale=1 / (1 - s))
    a_ns = x.h("a_ea_nosplit", gm_ns * r_ns)
    boost = x.h("boost", out["noload"] / a_ns)
    sim_sp, sim_ns = inp["op"]["noload"]["a_ea"], inp["op_nosplit"]["noload"]["a_ea"]
    x.row("a_ea", "EA gain A_EA = Gm (ro6 || Rdown), no load", "", out["noload"], sim_sp)
    x.row("a_ea_imax", "EA gain at Imax", "", out["imax"], inp["op"]["imax"]["a_ea"])
    x.row("a_ea_nosplit", f"EA gain without splitting (s = {s:.3f})", "", a_ns, sim_ns)
    x.row("boost", "gain boost of current splitting", "", boost, sim_sp / sim_ns)
    ns = inp["op_nosplit"]["noload"]["dev"]
    vov2 = 2 * ns["EA2"]["ids"] / ns["EA2"]["gm"]
    # eq. (1) keeps the output device whose r_O is the smaller (the paper: r_O7 || r_O9 ~ r_O9).
    # Ours cascodes the pull-down (Rdown ~ 20 ro8), so that device is the pull-up EA6: lambda9 of
    # eq. (1) is EA6's here, not EA8's (EA8's gave 0.43 of the simulated gain)
    lam9 = ns["EA6"]["gds"] / ns["EA6"]["ids"]
    a0 = x.h("a_ea0", 2 / (vov2 * lam9))
    x.row("a_ea0", f"paper eq. (1) 2/(Vov2 lambda9), Vov2 {vov2 * 1e3:.0f} mV, lambda9 (EA6) {lam9:.2f}/V", "",
          a0, sim_ns)
    return out


# --------------------------------------------------------------------------------------------
# 4 dropout and leakage
# --------------------------------------------------------------------------------------------

def q_dropout(x):
    inp = x.inp
    n = len(x.passes)
    i_div = inp["vref"] / x.r(x.bot, "hot")           # the divider's share of the pass current, hot
    unit = x.devs[x.passes[0]]
    imax = inp["imax"]
    for c, key in (("slow_hot", "dropout_ss"), ("fs_hot", "dropout_fs")):
        dp, u = inp["dropout_point"][c], inp["pass_unit"][c]
        vth, vsd = u["vth"], u["vds"]
        vsg = u["vgs"]
        k = u["gds"] / (vsg - vth - vsd)              # per unit, A/V^2
        vov0 = dp["vout"] - dp["vgate"] - vth
        i_u = (imax + i_div) / n
        vdo = x.h(key, -vov0 + math.sqrt(vov0 ** 2 + 2 * i_u / k))
        name = "ss" if c == "slow_hot" else "fs (NMOS fast, PMOS slow)"
        x.row(key, f"dropout at Imax, {name}, {x.t_hot} C (gate {dp['vgate'] * 1e3:.0f} mV)", "mV", vdo,
              inp["bench"][c]["dropout"])
        if c == "slow_hot":
            lim = inp["dropout_limit"]
            i_per_um = k / unit["w"] * (vov0 * lim + lim ** 2 / 2)
            w_need = (imax + i_div) / i_per_um
            x.row("w_pass_need", f"pass width for the {lim * 1e3:.0f} mV limit (drawn {n * unit['w']:g} um, "
                  f"{w_need / unit['w']:.1f} units)", "um", w_need, None,
                  note="same triode law at the ss-hot gate and Vth")
    # leakage: N units at the EA's highest gate, ff, hot, VIN max
    leak = n * inp["pass_unit"]["ff_hot_leak"]["ids"]
    ff = inp["ff_hot"]["noload"]
    i_pass = sum(ff["dev"][p]["ids"] for p in x.passes)
    r_div_hot = x.r(x.top + x.bot, "hot")
    x.row("leak_ff", f"pass leakage, ff {x.t_hot} C (gate at the EA's highest, "
          f"{inp['ff_hot']['gate_high']['v'][inp['gate_net']] * 1e3:.0f} mV) vs the block's pass current",
          "uA", leak, i_pass, note="a bound: below the divider's current the EA still regulates")
    i_div_hot = inp["supply"]["vout_nom"] / r_div_hot
    x.row("div_ff", f"  divider current there, VOUT/R_div({x.t_hot} C)", "uA", i_div_hot, i_pass)
    # how far below VIN the gate must sit to pass just the divider's current: up the unit's
    # subthreshold slope (n Vt = Id/gm at the EA's highest gate) from the leakage to I_div; the
    # pull-up EA6 has exactly that as its Vsd
    u = inp["pass_unit"]["ff_hot_leak"]
    vin = inp["corners"]["ff_hot"]["vin"]
    gate_high = inp["ff_hot"]["gate_high"]["v"][inp["gate_net"]]
    vsg = x.h("vsg_ff", (vin - gate_high) + u["ids"] / u["gm"] * math.log(i_div_hot / leak))
    ea6 = ff["dev"]["EA6"]
    x.row("vsg_ff", f"pass Vsg at no load there, (VIN - Vg,high) + n Vt ln(I_div/I_leak); EA6's Vsd, "
          f"its Vdsat {ea6['vdss'] * 1e3:.0f} mV", "mV", vsg, vin - ff["v"][inp["gate_net"]])


# --------------------------------------------------------------------------------------------
# 5 IQ by branch
# --------------------------------------------------------------------------------------------

def bias_current(x, st, temp_c):
    """(Ib, name of the NMOS reference the tail mirrors) by the bias cell's topology."""
    d = x.devs
    rs = x.el["r"]["BR"][str(int(temp_c))]
    vt = K_B * (temp_c + 273.15) / Q_E
    if "BD" in d and "BN" in d:                      # beta multiplier
        o = x.inp["op"][st]["dev"]["BD"]
        n = o["ids"] / (o["gm"] * vt)
        k = wl(d["BN"]) / wl(d["BD"])
        return n * vt * math.log(k) / rs, "BD", f"n Vt ln K / Rs, n {n:.2f}, K {k:g}"
    if "BN1" in d and "BN2" in d:                    # threshold-referenced: nbias = Vgs(BN1) = Ib Rs
        o = x.inp["op"]["noload"]["dev"]["BN1"]
        vgs = o["vgs"]
        if st != "noload":                           # first order: Vgs moves with Vth
            vgs += x.inp["op"][st]["dev"]["BN1"]["vth"] - o["vth"]
        return vgs / rs, "BN1", f"Vgs(BN1)/Rs, Vgs {vgs * 1e3:.0f} mV"
    raise ValueError(f"unknown bias cell: devices {sorted(n for n in d if d[n]['role'] == 'bias')}")


def mirror(x, i_in, ref, out, st="noload"):
    """Current of mirror output `out` for `i_in` in its reference `ref`: the drawn W/L ratio, and
    channel-length modulation over their Vds difference, (1 + lambda (Vds_out - Vds_ref)) with
    lambda = gds/Id of the output (the tail sits at ~0.2 V, its reference at a Vgs or more)."""
    o = x.inp["op"][st]["dev"]
    lam = o[out]["gds"] / o[out]["ids"]
    return i_in * wl(x.devs[out]) / wl(x.devs[ref]) * (1 + lam * (o[out]["vds"] - o[ref]["vds"]))


def q_iq(x):
    inp, d = x.inp, x.devs
    op0, hot = inp["op"]["noload"], inp["op"]["hot_noload"]
    t27, thot = inp["corners"]["typical"]["temp_c"], inp["corners"]["typ_hot"]["temp_c"]
    ib, ref, how = bias_current(x, "noload", t27)
    ib = x.h("ib", ib)
    ib_hot, _, _ = bias_current(x, "hot_noload", thot)
    tc = x.h("ib_tc", ib_hot / bias_current(x, "noload", t27)[0])
    i_ref = mirror(x, ib, "BP", "BP1")
    i_tail = x.h("iq_tail", mirror(x, i_ref, ref, "EAT"))
    i_split = mirror(x, ib, "BP", "EAS1")
    s = i_split / (i_tail / 2)
    diode = max(i_tail / 2 - i_split, 0.0)
    i_out = x.h("iq_ea_out", diode * (wl(d["EA5"]) / wl(d["EA3"]) + wl(d["EA6"]) / wl(d["EA4"])))
    # the cascode bias of EA5C: the diode stack EAB1/EAB2 carries EABN's copy of the bias current
    i_casc = x.h("iq_casc", mirror(x, ib, ref, "EABN"))
    i_div = x.h("iq_div", inp["vref"] / x.r(x.bot))
    i_bias = x.h("iq_bias", ib + i_ref)
    iq = x.h("iq", i_bias + i_tail + i_out + i_casc + i_div)
    r_tc = x.r(x.bot) / x.r(x.bot, "hot")
    iq_hot = x.h("iq_hot", (i_bias + i_tail + i_out + i_casc) * tc + i_div * r_tc)
    ids = lambda st, n: st["dev"][n]["ids"]
    x.row("ib", f"bias current Ib = {how}", "uA", ib, op0["i_r"]["BR"])
    x.row("ib_tc", f"Ib({x.t_hot} C)/Ib({x.t_typ} C)", "", tc, hot["i_r"]["BR"] / op0["i_r"]["BR"])
    x.row("iq_bias", "IQ: bias branches (Ib + its PMOS mirror)", "uA", i_bias, ids(op0, "BP") + ids(op0, "BP1"))
    x.row("iq_tail", f"IQ: EA tail (EAT/{ref} mirror, lambda over the Vds difference)", "uA", i_tail, ids(op0, "EAT"))
    x.row("iq_ea_out", f"IQ: EA output branches, (1-s) I_tail/2 each, s = {s:.3f}", "uA", i_out,
          ids(op0, "EA5") + ids(op0, "EA6"))
    x.row("iq_casc", f"IQ: EA5C's gate bias (EABN/{ref} mirror, lambda over the Vds difference)", "uA", i_casc,
          ids(op0, "EABN"))
    x.row("iq_div", "IQ: divider VREF/Rb", "uA", i_div, op0["i_r"][x.top[0]])
    x.row("iq", "IQ total (the pass adds nothing at no load: it feeds the divider)", "uA", iq,
          inp["bench"]["typical"]["iq"])
    x.row("iq_hot", f"IQ at {x.t_hot} C", "uA", iq_hot, inp["bench"]["typ_hot"]["iq"])


# --------------------------------------------------------------------------------------------
# 6 VOUT sigma
# --------------------------------------------------------------------------------------------

PAIRS = (("EA1", "EA2", "input pair"), ("EAS1", "EAS2", "splitting sources"), ("EA3", "EA5", "x mirror"),
         ("EA4", "EA6", "y mirror"), ("EA7", "EA8", "NMOS mirror"))


def q_sigma(x):
    inp, d = x.inp, x.devs
    mm = inp["kit_mismatch"]
    o = inp["op"]["noload"]["dev"]
    gm_ea, _, parts = ea_parts(x, "noload")

    def sig(n, what):
        dev = d[n]
        return mm[f"{dev['kind']}_{what}"] / math.sqrt(dev["m"] * dev["w"] * dev["l"])
    terms = {}
    for a, b, name in PAIRS:
        # the current error lands where the output device of the pair (b) carries it; the input pair
        # and the splitters inject at x/y, where gm2/2 per side is the signal: gm_i / gm2 per volt
        if a in ("EA1", "EAS1"):
            w = o[b]["gm"] / parts["gm2"]
            wb = o[b]["ids"] / parts["gm2"]
        else:
            w = o[b]["gm"] / gm_ea
            wb = o[b]["ids"] / gm_ea
        dv = math.hypot(sig(a, "delvto"), sig(b, "delvto"))
        db = math.hypot(sig(a, "factuo"), sig(b, "factuo"))
        terms[name] = math.hypot(w * dv, wb * db)
    vos = math.sqrt(sum(v * v for v in terms.values()))
    vout = inp["op"]["noload"]["v"]["VOUT"]
    beta = x.r(x.bot) / x.r(x.top + x.bot)
    s_seg = inp["rhigh_sigma_rel"]
    s_div = vout * (1 - beta) * math.hypot(s_seg / math.sqrt(len(x.top)), s_seg / math.sqrt(len(x.bot)))
    sigma = x.h("vout_sigma", math.hypot(vos / beta, s_div))
    x.row("vout_sigma", f"VOUT sigma (Monte Carlo: {inp['mc']['runs']} runs)", "mV", sigma, inp["mc"]["sigma"])
    x.row("vos", "  EA input offset sigma (" + ", ".join(f"{k} {v * 1e3:.2f}" for k, v in terms.items()) + " mV)",
          "mV", vos, None)
    x.row("vout_sigma_div", f"  divider term (segment sigma {s_seg * 100:.2f} %)", "mV", s_div, None)


# --------------------------------------------------------------------------------------------

def analyse(inp, scale=None):
    """The table: one dict per row (key, quantity, unit, hand, sim, ratio, band, why)."""
    unknown = set(scale or {}) - set(BANDS)
    if unknown:
        raise ValueError(f"no formula {sorted(unknown)} to plant a factor in; formulas: {', '.join(BANDS)}")
    x = Ctx(inp, scale)
    a_ea = q_ea_gain(x)
    loops = q_loop(x, a_ea)
    q_psrr(x, loops)
    q_iq(x)
    q_dropout(x)
    q_sigma(x)
    return x.rows

def main(argv=None):
    from . import procs
    from .design import SpecError, default_size
    from .kit import KitError
    from .runner import write_json
    procs.stop_on_signals()
    ap = argparse.ArgumentParser(prog="python -m gapass.hand", description=__doc__.split("\n\n")[0])
    ap.add_argument("--size")
    ap.add_argument("--out", required=True, help="the table (text); a JSON of rows and inputs beside it")
    ap.add_argument("--workdir", help="run folders (default: hand/ beside --out)")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--mc-runs", type=int, help="default: spec.yaml monte_carlo.ci_runs")
    ap.add_argument("--inputs", help="take the inputs from an earlier run's JSON (no ngspice)")
    ap.add_argument("--plant", action="append", default=[], metavar="KEY=FACTOR",
                    help="multiply one formula's result (a check of the check: it must then fail)")
    a = ap.parse_args(argv)
    from .hand_decks import measure
    out = Path(a.out)
    try:
        size = a.size or default_size()
        if a.inputs:
            inp = json.loads(Path(a.inputs).read_text())["inputs"]
        else:
            inp = measure(size, a.workdir or out.parent / "hand", a.jobs, a.mc_runs,
                          log=lambda m: print(m, file=sys.stderr))
            write_json(out.with_suffix(".json"), {"inputs": inp})    # kept even if a formula fails
    except (SpecError, KitError) as e:
        print(f"hand: {e}", file=sys.stderr)
        return 1
    plants = {k: float(v) for k, v in (p.split("=", 1) for p in a.plant)}
    rows = analyse(inp, plants)
    text = render(rows, f"gapass hand analysis: {inp['size']}, typical corner "
                        + ", ".join(f"{k} {v}" for k, v in inp["corners"]["typical"].items())
                        + (f"; PLANTED {plants}" if plants else ""))
    out.parent.mkdir(parents=True, exist_ok=True)
    procs.write_whole(out, text + "\n" + render_inputs(inp))
    write_json(out.with_suffix(".json"), {"rows": rows, "misses": misses(rows), "inputs": inp})
    print(text, end="")
    print(f"(this table, with the devices' operating points below it: {out}; rows and inputs: "
          f"{out.with_suffix('.json')})")
    return 1 if misses(rows) else 0


if __name__ == "__main__":
    sys.exit(main())