* div2: self-biased CMOS divide-by-2 with differential input, complementary CMOS outputs and a
* reset from en.
*
* Ports: inp inn (differential clock in), outp outn (CMOS, complementary, half the input rate; both
*        toggle on rising inp - inn), en (CMOS; low: reset, no static current), vdd, vss.
*
* This file holds three subcircuits:
*   div2_in    the input network (replica bias, coupling, first and second inverters, the enable
*              inverter): everything a ring stage sees of a divider.
*   div2       the divider: div2_in and the toggle flip-flop core.
*   div2_dummy a dummy tap for the ring stages that carry no divider: div2_in alone, so that its load
*              on the ring is the real divider's by construction (one netlist, used twice).
*
* Why this topology. The first divider hangs on a ring stage whose outputs swing only about 0.2-0.3 V
* just below vdd, through triode PMOS loads of a few kohm, so its input must be a few tenths of a fF
* and must not care where the ring's common mode sits. The second and third dividers take full-swing
* CMOS from the one before, and the last one must hand the logic a rail-to-rail clock. A CML divider
* would need no coupling but burns static tail current and would need a CML-to-CMOS buffer at the
* end; here the input is AC coupled, so one cell serves both small-swing and CMOS inputs, and all
* after the input stage is plain CMOS (outputs rail to rail, nothing else needed before the logic).
*
* 1. Input network (div2_in), one side each (inp -> ap -> bp -> ck, inn -> an -> bn -> ckb):
*    Cc (2 fF, ideal) couples the input onto node a; Rb (200 kohm, ideal) ties a to node t, the trip
*    point made by a diode-connected replica inverter (Nrp/Nrn, the same 1-fin devices as I1, shared
*    by both sides). So a sits at I1's own trip point over corner and temperature whatever the
*    ring's common mode. Biasing from a replica rather than with a resistor across I1 means that a
*    full-swing input, after each edge, only decays back towards the trip point and never across it:
*    slow CMOS inputs (stage 3 sees 750 MHz) make no false active edges: as a decays towards t, the
*    skewed I2 (below) makes ck fall / ckb rise, i.e. towards the rest state, never a rising ck.
*    Rb*(Cc + node) ~ 0.45 ns at tt: the high-pass corner (~0.35 GHz) is well below the 3 GHz input,
*    and from reset node a reaches t in a few input cycles (400 kohm, tried first, took more than 8
*    cycles at ss from all nodes at 0; see docs/notes).
*    I1 (1 fin each): the smallest device, so the ring sees about 0.15 fF of gate (Miller part
*    included) plus node a's wire, in series with Cc: 0.28-0.30 fF per side (large signal, deck
*    div2 at 4 GHz, every corner at -20 and 105 C, schematic). Its gain at 5 GHz (about 5 at ss and
*    7 at tt into 0.5 fF: scratch ac runs of the cell before the reset, schematic) turns the
*    0.2-0.25 V seen at node a into a near-rail swing.
*    I2 squares it up and drives the clock gates (3 gates and a wire per phase). It is skewed on
*    purpose, so that with no input (a at the trip point) ck rests low and ckb high: the core then
*    sits still in a defined state (master open, slave holding) instead of running as a three-stage
*    ring at mid-rail. On the ck side I2 is a NOR of bp and enb (NMOS 3 fins, the series PMOS 2 fins
*    each, about one fin's drive), on the ckb side a NAND of bn and en (PMOS 3 fins, the series NMOS
*    2 fins each), and en low forces ck low and ckb high. With 3 fins against the stack the clocks
*    rest 0.02-0.07 V from their rails with the input static, as the 2:1 inverters before the reset
*    did (one div2 on static inputs, every corner at -20, 25 and 105 C, scratch runs, schematic;
*    2 fins left ck up to 0.30 V at ss -20 C; see docs/notes). The
*    active edges (ck rising, ckb falling) are driven by the weak side of both, alike; the gates'
*    static inputs (enb, en) sit at the rail end of each series pair, so the switching device is
*    the one at the output.
*    The sides are separate, so ck and ckb are only as complementary as the inputs; the core
*    tolerates an overlap of a few gate delays (the previous div2's outp lags its outn by ~one
*    inverter).
*    Enable of the replica: its diode connection (drains td to gates t) runs through a pass gate
*    (Ntgn/Ntgp, 1 fin, on while en is high), and a pull-up Nrt (on while en is low) holds t at
*    vdd. No device sits in the replica's current path, so its trip point stays I1's exactly (a
*    4-fin footer in the NMOS source, tried first, raised it so far that with the input static
*    both clocks rested high: deck div2, tt; see docs/notes). The pass gate carries no DC current.
*    en low: t, ap, an at vdd, td, bp, bn at vss, no device conducts (the replica's PMOS is off,
*    every inverter sits at a rail).
* 2. Core: a C2MOS toggle flip-flop. Master clocked inverter (qb -> x, open while ck is low), slave
*    clocked inverter (x -> q, open while ck is high), loop inverter q -> qb, and a clocked keeper
*    qb -> q that holds the slave while ck is low. The loop has three inversions, so while clocked
*    its only mode is toggling on each rising ck: it cannot lock to divide-by-1 or 3. Both latches
*    clock NMOS and PMOS, so slow clock edges do not make them race. Node x is dynamic while ck is
*    high (at most 0.67 ns at 750 MHz in; leakage over that time estimated at mV); q is static.
*    Clock devices sit at the output node, data devices at the rails. All 1 fin: each node drives a
*    few gates, and 1 fin keeps the clock load, and so I2 and the input power, small.
*    Reset: with ck held low the slave and keeper form a bistable latch (q, qb); Nrq (1 fin, gate
*    enb) pulls q to vss against the keeper's series PMOS (half a fin's drive), so en low leaves
*    one state: q = 0, qb = 1, x = 0, outp = 0, outn = 1, every node at a rail. That is the state
*    the operating point is solved in. At the release t falls from vdd to the trip point, and a
*    with it (Rb*C, ~0.5 ns): until a crosses the trip point both clocks are high, which holds
*    this state (every open NMOS path pulls a node that is already low), and then ck falls: the
*    first active edge is the first real input edge.
* 3. Outputs: outn = inverter of q, outp = inverter of qb, 1 fin each: the load is the next div2's
*    input (~0.3 fF through its Cc) or the logic's buffer input (2 fins) and a wire, which 1 fin
*    drives in ~10 ps; 2 fins made ngspice's transient stop at ff, -20 C (see docs/notes). Both
*    toggle on rising ck only, so the duty cycle is 50 % up to the rise/fall delay difference.
* Device count: 38 FinFETs (19 in div2_in), 2 capacitors, 2 resistors.
* Every net driven here carries {cwire*cscale*wmult}.

* div2_in: the divider's input network. Ports: inp inn (in), en (in), ck ckb (out, the core's
* clocks), enb (out, en inverted, for the core's reset), vdd vss. div2 and div2_dummy both use it:
* a change here changes the dummy alike.
.subckt div2_in inp inn en ck ckb enb vdd vss params: wmult=1
* --- enable inverter
Nep enb en vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Nen enb en vss vss nmos_lvt l=21n nfin=1 asej=5.246e-16 adej=9.18e-16 psej=5.429e-08 pdej=9.5e-08
* --- trip-point replica (shared by both input sides): its diode connection through a pass gate,
* and its reset pull-up
Nrp td t vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nrn td t vss vss nmos_lvt l=21n nfin=1 asej=5.246e-16 adej=4.59e-16 psej=5.429e-08 pdej=4.75e-08
Ntgn td en t vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08
Ntgp td enb t vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nrt t en vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
* --- input side p: inp -> ap -> bp -> ck = NOR(bp, enb)
Ccp inp ap {2f*cscale}
Rbp ap t {200k*rscale}
N1pp bp ap vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
N1pn bp ap vss vss nmos_lvt l=21n nfin=1 asej=5.246e-16 adej=9.18e-16 psej=5.429e-08 pdej=9.5e-08
N2pe c1 enb vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N2pp ck bp c1 vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
N2pn ck bp vss vss nmos_lvt l=21n nfin=3 asej=1.574e-15 adej=1.377e-15 psej=1.629e-07 pdej=1.425e-07
N2pz ck enb vss vss nmos_lvt l=21n nfin=1 asej=5.246e-16 adej=4.59e-16 psej=5.429e-08 pdej=4.75e-08
* --- input side n: inn -> an -> bn -> ckb = NAND(bn, en)
Ccn inn an {2f*cscale}
Rbn an t {200k*rscale}
N1np bn an vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
N1nn bn an vss vss nmos_lvt l=21n nfin=1 asej=5.246e-16 adej=9.18e-16 psej=5.429e-08 pdej=9.5e-08
N2np ckb bn vdd vdd pmos_lvt l=21n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=1.425e-07 pdej=1.425e-07
N2ne ckb en vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
N2nn ckb bn c2 vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
N2nz c2 en vss vss nmos_lvt l=21n nfin=2 asej=1.049e-15 adej=9.18e-16 psej=1.086e-07 pdej=9.5e-08
* --- wire loads
Cw_enb enb vss {cwire*cscale*wmult}
Cw_t t vss {cwire*cscale*wmult}
Cw_td td vss {cwire*cscale*wmult}
Cw_ap ap vss {cwire*cscale*wmult}
Cw_an an vss {cwire*cscale*wmult}
Cw_bp bp vss {cwire*cscale*wmult}
Cw_bn bn vss {cwire*cscale*wmult}
Cw_c1 c1 vss {cwire*cscale*wmult}
Cw_c2 c2 vss {cwire*cscale*wmult}
Cw_ck ck vss {cwire*cscale*wmult}
Cw_ckb ckb vss {cwire*cscale*wmult}
.ends div2_in

.subckt div2 inp inn outp outn en vdd vss params: wmult=1
* --- input network (the same subcircuit as div2_dummy's)
xin inp inn en ck ckb enb vdd vss div2_in wmult={wmult}
* --- master: qb -> x, open while ck low (PMOS clock = ck, NMOS clock = ckb)
Nmdp mp qb vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nmcp x ck mp vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Nmcn x ckb mn vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Nmdn mn qb vss vss nmos_lvt l=21n nfin=1 asej=5.246e-16 adej=4.59e-16 psej=5.429e-08 pdej=4.75e-08
* --- slave: x -> q, open while ck high (PMOS clock = ckb, NMOS clock = ck)
Nsdp sp x vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nscp q ckb sp vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nscn q ck sn vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=6.12e-16 psej=4.75e-08 pdej=6.333e-08
Nsdn sn x vss vss nmos_lvt l=21n nfin=1 asej=5.246e-16 adej=4.59e-16 psej=5.429e-08 pdej=4.75e-08
* --- slave keeper: qb -> q, on while ck low (the slave's hold phase)
Nkdp kp qb vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nkcp q ck kp vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nkcn q ckb kn vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=6.12e-16 psej=4.75e-08 pdej=6.333e-08
Nkdn kn qb vss vss nmos_lvt l=21n nfin=1 asej=5.246e-16 adej=4.59e-16 psej=5.429e-08 pdej=4.75e-08
* --- reset: q to vss while en is low
Nrq q enb vss vss nmos_lvt l=21n nfin=1 asej=5.246e-16 adej=6.12e-16 psej=5.429e-08 pdej=6.333e-08
* --- loop inverter q -> qb
Nfp qb q vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Nfn qb q vss vss nmos_lvt l=21n nfin=1 asej=5.246e-16 adej=9.18e-16 psej=5.429e-08 pdej=9.5e-08
* --- output inverters
Nonp outn q vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Nonn outn q vss vss nmos_lvt l=21n nfin=1 asej=5.246e-16 adej=9.18e-16 psej=5.429e-08 pdej=9.5e-08
Nopp outp qb vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Nopn outp qb vss vss nmos_lvt l=21n nfin=1 asej=5.246e-16 adej=9.18e-16 psej=5.429e-08 pdej=9.5e-08
* --- wire loads
Cw_mp mp vss {cwire*cscale*wmult}
Cw_mn mn vss {cwire*cscale*wmult}
Cw_x x vss {cwire*cscale*wmult}
Cw_sp sp vss {cwire*cscale*wmult}
Cw_sn sn vss {cwire*cscale*wmult}
Cw_kp kp vss {cwire*cscale*wmult}
Cw_kn kn vss {cwire*cscale*wmult}
Cw_q q vss {cwire*cscale*wmult}
Cw_qb qb vss {cwire*cscale*wmult}
Cw_outp outp vss {cwire*cscale*wmult}
Cw_outn outn vss {cwire*cscale*wmult}
.ends div2

* div2_dummy: a dummy divider tap, div2_in alone (its ck, ckb and enb carry their wires only).
* Ports: inp inn (the ring stage), en (the macro's en: low, it draws nothing, as a real div2), vdd vss.
.subckt div2_dummy inp inn en vdd vss params: wmult=1
xin inp inn en ck ckb enb vdd vss div2_in wmult={wmult}
.ends div2_dummy
