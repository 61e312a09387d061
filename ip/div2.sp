* div2: self-biased CMOS divide-by-2 with differential input and complementary CMOS outputs.
*
* Ports: inp inn (differential clock in), outp outn (CMOS, complementary, half the input rate; both
*        toggle on rising inp - inn), vdd vss. No bias or enable port: the cell biases itself.
*
* Why this topology. The first divider hangs on a ring stage whose outputs swing only about 0.2-0.3 V
* just below vdd, through triode PMOS loads of a few kohm, so its input must be a few tenths of a fF
* and must not care where the ring's common mode sits. The second and third dividers take full-swing
* CMOS from the one before, and the last one must hand the logic a rail-to-rail clock. A CML divider
* would need no coupling but burns static tail current and would need a CML-to-CMOS buffer at the
* end; here the input is AC coupled, so one cell serves both small-swing and CMOS inputs, and all
* after the input stage is plain CMOS (outputs rail to rail, nothing else needed before the logic).
*
* 1. Input stage, one per side (inp -> ck, inn -> ckb):
*    Cc (2 fF, ideal) couples the input onto node a; Rb (200 kohm, ideal) ties a to node t, the trip
*    point made by a diode-connected replica inverter (Nrp/Nrn, the same 1-fin devices as I1, shared
*    by both sides). So a sits at I1's own trip point over corner and temperature whatever the
*    ring's common mode. Biasing from a replica rather than with a resistor across I1 means that a
*    full-swing input, after each edge, only decays back towards the trip point and never across it:
*    slow CMOS inputs (stage 3 sees 750 MHz) make no false active edges: as a decays towards t, the
*    skewed I2 (below) makes ck fall / ckb rise, i.e. towards the rest state, never a rising ck.
*    Rb*(Cc + node) ~ 0.45 ns at tt: the high-pass corner (~0.35 GHz) is well below the 3 GHz input,
*    and from an all-zero start node a reaches t in a few input cycles (400 kohm, tried first, took
*    more than 8 cycles at ss; see docs/notes).
*    I1 (1 fin each): the smallest device, so the ring sees ~0.15 fF of gate (Miller part included)
*    plus node a's wire, in series with Cc: 0.26-0.31 fF per side measured in the block deck. Its
*    gain at 5 GHz (~5 at ss, ~7 at tt, measured into 0.5 fF) turns the 0.2-0.25 V seen at node a
*    into a near-rail swing.
*    I2 squares it up and drives the clock gates (3 gates and a wire per phase). It is skewed on
*    purpose: 2-fin NMOS on the ck side, 2-fin PMOS on the ckb side, so that with no input (a at the
*    trip point) ck rests low and ckb high. The core then sits still in a defined state (master
*    open, slave holding) instead of running as a three-stage ring at mid-rail: no self-oscillation
*    when the ring is stopped (expected, not run), and a DC solution with no floating or mid-rail
*    loop node (with ck and ckb at mid-rail ngspice's operating point failed even at tt; with this
*    change scratch op runs solve at tt and ss, by source stepping, still not at -20 C; see
*    docs/notes). The active edges (ck rising, ckb falling) are driven by the 1-fin devices of both
*    sides alike.
*    The sides are separate, so ck and ckb are only as complementary as the inputs; the core
*    tolerates an overlap of a few gate delays (the previous div2's outp lags its outn by ~one
*    inverter).
* 2. Core: a C2MOS toggle flip-flop. Master clocked inverter (qb -> x, open while ck is low), slave
*    clocked inverter (x -> q, open while ck is high), loop inverter q -> qb, and a clocked keeper
*    qb -> q that holds the slave while ck is low. The loop has three inversions, so its only mode is
*    toggling on each rising ck: it cannot lock to divide-by-1 or 3 and has no stuck state. Both
*    latches clock NMOS and PMOS, so slow clock edges do not make them race. Node x is dynamic while
*    ck is high (at most 0.67 ns at 750 MHz in; leakage over that time estimated at mV); q is static.
*    Clock devices sit at the output node, data devices at the rails. All 1 fin: each node drives a
*    few gates, and 1 fin keeps the clock load, and so I2 and the input power, small.
* 3. Outputs: outn = inverter of q, outp = inverter of qb, 1 fin each: the load is the next div2's
*    input (~0.3 fF through its Cc) or the logic's buffer input (2 fins) and a wire, which 1 fin
*    drives in ~10 ps; 2 fins made ngspice's transient stop at ff, -20 C (see docs/notes). Both
*    toggle on rising ck only, so the duty cycle is 50 % up to the rise/fall delay difference.
* Device count: 28 FinFETs, 2 capacitors, 2 resistors.
* Every net driven here carries {cwire*cscale*wmult}.
.subckt div2 inp inn outp outn vdd vss params: wmult=1
* --- trip-point replica (shared by both input sides)
Nrp t t vdd vdd pmos_lvt l=21n nfin=1 asej=5.007e-16 adej=9.18e-16 psej=5.182e-08 pdej=9.5e-08
Nrn t t vss vss nmos_lvt l=21n nfin=1 asej=5.007e-16 adej=9.18e-16 psej=5.182e-08 pdej=9.5e-08
* --- input side p: inp -> ap -> bp -> ck
Ccp inp ap {2f*cscale}
Rbp ap t {200k*rscale}
N1pp bp ap vdd vdd pmos_lvt l=21n nfin=1 asej=5.007e-16 adej=9.18e-16 psej=5.182e-08 pdej=9.5e-08
N1pn bp ap vss vss nmos_lvt l=21n nfin=1 asej=5.007e-16 adej=9.18e-16 psej=5.182e-08 pdej=9.5e-08
N2pp ck bp vdd vdd pmos_lvt l=21n nfin=1 asej=5.007e-16 adej=9.18e-16 psej=5.182e-08 pdej=9.5e-08
N2pn ck bp vss vss nmos_lvt l=21n nfin=2 asej=1.001e-15 adej=1.836e-15 psej=1.036e-07 pdej=1.9e-07
* --- input side n: inn -> an -> bn -> ckb
Ccn inn an {2f*cscale}
Rbn an t {200k*rscale}
N1np bn an vdd vdd pmos_lvt l=21n nfin=1 asej=5.007e-16 adej=9.18e-16 psej=5.182e-08 pdej=9.5e-08
N1nn bn an vss vss nmos_lvt l=21n nfin=1 asej=5.007e-16 adej=9.18e-16 psej=5.182e-08 pdej=9.5e-08
N2np ckb bn vdd vdd pmos_lvt l=21n nfin=2 asej=1.001e-15 adej=1.836e-15 psej=1.036e-07 pdej=1.9e-07
N2nn ckb bn vss vss nmos_lvt l=21n nfin=1 asej=5.007e-16 adej=9.18e-16 psej=5.182e-08 pdej=9.5e-08
* --- master: qb -> x, open while ck low (PMOS clock = ck, NMOS clock = ckb)
Nmdp mp qb vdd vdd pmos_lvt l=21n nfin=1 asej=5.007e-16 adej=4.59e-16 psej=5.182e-08 pdej=4.75e-08
Nmcp x ck mp vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Nmcn x ckb mn vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Nmdn mn qb vss vss nmos_lvt l=21n nfin=1 asej=5.007e-16 adej=4.59e-16 psej=5.182e-08 pdej=4.75e-08
* --- slave: x -> q, open while ck high (PMOS clock = ckb, NMOS clock = ck)
Nsdp sp x vdd vdd pmos_lvt l=21n nfin=1 asej=5.007e-16 adej=4.59e-16 psej=5.182e-08 pdej=4.75e-08
Nscp q ckb sp vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nscn q ck sn vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nsdn sn x vss vss nmos_lvt l=21n nfin=1 asej=5.007e-16 adej=4.59e-16 psej=5.182e-08 pdej=4.75e-08
* --- slave keeper: qb -> q, on while ck low (the slave's hold phase)
Nkdp kp qb vdd vdd pmos_lvt l=21n nfin=1 asej=5.007e-16 adej=4.59e-16 psej=5.182e-08 pdej=4.75e-08
Nkcp q ck kp vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nkcn q ckb kn vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nkdn kn qb vss vss nmos_lvt l=21n nfin=1 asej=5.007e-16 adej=4.59e-16 psej=5.182e-08 pdej=4.75e-08
* --- loop inverter q -> qb
Nfp qb q vdd vdd pmos_lvt l=21n nfin=1 asej=5.007e-16 adej=9.18e-16 psej=5.182e-08 pdej=9.5e-08
Nfn qb q vss vss nmos_lvt l=21n nfin=1 asej=5.007e-16 adej=9.18e-16 psej=5.182e-08 pdej=9.5e-08
* --- output inverters
Nonp outn q vdd vdd pmos_lvt l=21n nfin=1 asej=5.007e-16 adej=9.18e-16 psej=5.182e-08 pdej=9.5e-08
Nonn outn q vss vss nmos_lvt l=21n nfin=1 asej=5.007e-16 adej=9.18e-16 psej=5.182e-08 pdej=9.5e-08
Nopp outp qb vdd vdd pmos_lvt l=21n nfin=1 asej=5.007e-16 adej=9.18e-16 psej=5.182e-08 pdej=9.5e-08
Nopn outp qb vss vss nmos_lvt l=21n nfin=1 asej=5.007e-16 adej=9.18e-16 psej=5.182e-08 pdej=9.5e-08
* --- wire loads
Cw_t t vss {cwire*cscale*wmult}
Cw_ap ap vss {cwire*cscale*wmult}
Cw_an an vss {cwire*cscale*wmult}
Cw_bp bp vss {cwire*cscale*wmult}
Cw_bn bn vss {cwire*cscale*wmult}
Cw_ck ck vss {cwire*cscale*wmult}
Cw_ckb ckb vss {cwire*cscale*wmult}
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
