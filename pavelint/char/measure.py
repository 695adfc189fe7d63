"""NLDM characterisation of a group of cells at one corner in one ngspice session.

A deck (built here, loaded once per process) is a set of ngspice circuits, each
with the kit's models cut to the devices in use (pavelint.char.models) and the
extracted R+C subckt of one cell; together they hold

* one *testbench instance* per (cell, input pin, sensitising side-input
  state): its own input PULSE source (rise, then fall), side inputs on their
  own DC sources, a load capacitor on every output and its own VPWR / VPB
  sources, so the supply current of each instance is integrated separately;
* one static *leakage instance* for a cell without arcs (tap, fill, tie,
  decap); cells with arcs use their first testbench for leakage, its input
  sources set to each input vector in turn by ``alter`` (one ``op`` per
  circuit and vector index).

A circuit holds one cell's testbenches (up to CIRCUIT_DEVICES transistors, at
least one bench); per (slew, load) table point each circuit gets one ``tran``
with its own cell's window and step limit, retargeted with ``alter`` between
runs.  pavelint.char.run decides which cells share a process (a few per deck).

Conventions (copied from the kit's hd Liberty, read at run time):
* delays 50 % -> 50 %, transitions 20 % -> 80 % (slew_derate 1), input ramps
  0 -> 100 % = slew / 0.6;
* index_1 (input slew): 5 points geometric 0.01 .. 1.5 ns (the hd range);
* index_2 (load): 5 points geometric 0.0005 pF .. max_capacitance, where
  max_capacitance is the load at which the slower output transition reaches
  1.5 ns (hd's max_transition) at the smallest slew, found per cell, output
  and corner by two probe simulations and linear extrapolation;
* energies in pJ, leakage in nW, capacitance in pF, time in ns.

Threshold crossings are interpolated by a monotone cubic (PCHIP) between
the simulator's time points, and charges are integrated with the simulator's
own variable-step BDF2 formula, so a coarser step limit (STEP_DIV) keeps its
accuracy.  Internal energy per output transition = VDD * integral of the VPWR + VPB
supply current over the edge window, minus the energy delivered into the
load capacitor (C * VDD^2 for a rising output, 0 for a falling one); the
STA tool adds the switching energy 0.5 C VDD^2 per transition itself.
Input capacitance = charge drawn from the input source over the edge window
/ VDD (includes the Miller charge), at the table's middle point.
Leakage = static VPWR + VPB current * VDD per input vector (VPB is tied to
VPWR through the taps in a placed row).

A unate arc sensitised by several side-input states gets one timing group:
the elementwise worst (max) delay and transition and the mean energy over
the states.  A non-unate arc gets one conditional group (``when``) per state.
A cell with more than REP_BENCHES sensitising states (pv_cmp42: 80, where a
sum output is the XOR of five inputs) is characterised by sense classes, as the
kit does for its XOR3 (one positive_unate and one negative_unate group per
input -> output, no ``when``): ``select_representatives`` simulates every
state once at the mid slew with the first probe load, and the slowest states
of each (input, output, sense) class by 50 % delay, one for a rising and one
for a falling output, are then swept over the full tables in place of the class.
A cell whose outputs do not reach the rails statically (pass networks with
degraded levels), or that never settles, is reported in ``failed`` instead.
"""
from __future__ import annotations

import math
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .functions import Arc, CellFunction
from .models import devices_of, write as device_models
from .session import CORNERS, Corner, CornerSession, SimError

N_INDEX = 5
SLEW_MIN, SLEW_MAX = 0.01, 1.5          # ns, hd index_1 range
LOAD_MIN = 0.0005                        # pF, hd index_2 start
MAX_TRANSITION = 1.5                     # ns, hd max_transition
SLEW_LO, SLEW_HI = 0.2, 0.8              # hd slew_lower/upper_threshold_pct
DELAY_TH = 0.5                           # hd input/output_threshold_pct
PROBE_LOADS = (0.005, 0.05)              # pF, for the max_capacitance extrapolation
MID = (2, 2)                             # the "mid point" of the 5x5 tables
REP_BENCHES = 32                         # more sensitising states than this: sense classes
T0 = 0.05                                # ns, first edge starts here
SETTLE = 0.01                            # outputs within 1 % of the rail at a window end
# Time step limit = fastest output edge / STEP_DIV.  Measured against /100 on
# xor2, nor3 and fa_mirror (tt, all 5x5 points): at /10 with the monotone-cubic
# crossings and BDF2 charge below, delays and transitions within 1.1 %, energies
# within 4.4 % of the table's largest entry; /25 with linear crossings and a
# trapezoid charge (used before) cost 2-2.5x the CPU for 0.5 % and 7 %.
STEP_DIV = 10
CIRCUIT_DEVICES = 20                     # testbench transistors per ngspice circuit (build_deck)


def sig(x: float, n: int = 5) -> float:
    """Round to n significant digits (deterministic Liberty text)."""
    if x == 0 or not math.isfinite(x):
        return 0.0 if x == 0 else x
    return float(f"{x:.{n - 1}e}")


def geometric(lo: float, hi: float, n: int = N_INDEX) -> list[float]:
    return [sig(lo * (hi / lo) ** (k / (n - 1))) for k in range(n)]


SLEW_INDEX = geometric(SLEW_MIN, SLEW_MAX)


@dataclass
class CellSpec:
    """Everything the characterisation needs about one cell (picklable)."""
    name: str
    width: float            # um
    height: float           # um
    cls: str                # LEF class
    func: CellFunction
    netlist: str            # extracted R+C netlist
    ports: tuple[str, ...]  # its .subckt port order

    @property
    def area(self) -> float:
        return sig(self.width * self.height, 6)

    @property
    def has_arcs(self) -> bool:
        return bool(self.func.arcs)

    @property
    def n_devices(self) -> int:
        """Transistors of the extracted netlist (X... device lines)."""
        return sum(1 for ln in Path(self.netlist).read_text().splitlines()
                   if ln[:1] in "XxMm" and ("fet" in ln))


@dataclass
class Bench:
    k: int
    cell: str
    input: str
    side: tuple[tuple[str, int], ...]
    outs: list[tuple[str, str]]          # (output pin, sense in this state)


@dataclass
class Leak:
    k: int
    cell: str
    vector: tuple[tuple[str, int], ...]   # unused: vectors are set by alter


@dataclass
class Circuit:
    """One ngspice circuit: a testbench instance (or the static leakage instances)."""
    text: str
    benches: list[Bench] = field(default_factory=list)
    leaks: list[Leak] = field(default_factory=list)


@dataclass
class Deck:
    circuits: list[Circuit] = field(default_factory=list)

    @property
    def benches(self) -> list[Bench]:
        return [b for c in self.circuits for b in c.benches]

    @property
    def leaks(self) -> list[Leak]:
        return [lk for c in self.circuits for lk in c.leaks]


def _n(s: str) -> str:
    return s.lower()


def benches_of(spec: CellSpec) -> list[tuple[str, tuple, list]]:
    """(input, side, [(out, sense)]) per sensitising state, outputs grouped."""
    groups: dict[tuple[str, tuple], list] = {}
    for arc in spec.func.arcs:
        for st in arc.states:
            groups.setdefault((arc.input, st.side), []).append((arc.output, st.sense))
    return [(a, side, outs) for (a, side), outs in sorted(groups.items())]


def build_deck(corner: Corner, specs: list[CellSpec], models_dir: Path, leak: bool = True) -> Deck:
    """Circuits of one cell's testbenches, up to CIRCUIT_DEVICES transistors each (at
    least one bench), all loaded into the same session: a circuit steps only at its
    own edges, over its own cell's window and step limit.  (Simulated together, every
    bench steps at the union of all edges: a 28-bench deck of pv_cmp42 took 2.4x the
    CPU of its benches run one by one; with the models cut to the devices in use, a
    circuit loads in ~0.3 s.  Small benches share a circuit: every tran starts with
    an operating point, which costs more than a few small benches' steps.)"""
    vdd = corner.vdd
    # the kit's models of just the devices these cells use (pavelint.char.models)
    mfile = device_models(corner.models, devices_of([s.netlist for s in specs]), models_dir)
    deck = Deck()

    def header(title: str, spec_list) -> list[str]:
        return ([title, f'.include "{mfile}"', f".temp {corner.temp:g}",
                 ".option method=gear klu"]   # KLU: 2.2x faster on the R+C netlists
                + [f".include {x.netlist}" for x in spec_list])

    def inst(k, spec, conn: dict[str, str]):
        nodes = []
        for p in spec.ports:
            if p in ("VGND", "VNB"):
                nodes.append("0")
            elif p == "VPWR":
                nodes.append(f"p{k}")
            elif p == "VPB":
                nodes.append(f"b{k}")
            elif p in conn:
                nodes.append(conn[p])
            else:
                raise SimError(f"{spec.netlist}: port {p} of {spec.name} is not a known pin")
        return [f"Vp{k} p{k} 0 {vdd:g}", f"Vb{k} b{k} 0 {vdd:g}",
                f"X{k} {' '.join(nodes)} {spec.name}"]

    k = 0
    static: list[str] = []
    static_leaks: list[Leak] = []
    static_specs: list[CellSpec] = []
    for s in specs:
        missing = (set(s.func.inputs) | set(s.func.outputs)) - set(s.ports)
        if missing:
            raise SimError(f"{s.netlist}: extracted .subckt {s.name} lacks pins {sorted(missing)}")
        benches = benches_of(s)
        per_circuit = max(1, CIRCUIT_DEVICES // max(1, s.n_devices))
        for first in range(0, len(benches), per_circuit):
            group = benches[first:first + per_circuit]
            lines = header(f"* pavelint benches {k}..{k + len(group) - 1}: {s.name}, corner {corner.name}", [s])
            circ = Circuit("")
            for a, side, outs in group:
                conn = {p: f"s{k}_{_n(p)}" for p in s.func.inputs}
                conn[a] = f"i{k}"
                conn.update({o: f"o{k}_{_n(o)}" for o in s.func.outputs})
                lines.append(f"* bench {k}: {s.name} {a} side {dict(side)}")
                lines += inst(k, s, conn)
                lines.append(f"Vi{k} i{k} 0 PULSE(0 {vdd:g} 0.05n 16.7p 16.7p 1n 10n)")
                for p, v in side:
                    lines.append(f"Vs{k}_{_n(p)} s{k}_{_n(p)} 0 {vdd * v:g}")
                for o in s.func.outputs:
                    lines.append(f"Cl{k}_{_n(o)} o{k}_{_n(o)} 0 1f")
                circ.benches.append(Bench(k, s.name, a, side, outs))
                k += 1
            circ.text = "\n".join(lines + [".end"]) + "\n"
            deck.circuits.append(circ)
        if benches or not leak:
            continue
        # a cell without arcs gets one static instance for its leakage (all in one circuit)
        conn = {p: f"s{k}_{_n(p)}" for p in s.func.inputs}
        conn.update({o: f"o{k}_{_n(o)}" for o in s.func.outputs})
        static.append(f"* leak {k}: {s.name}")
        static += inst(k, s, conn)
        for p in s.func.inputs:
            static.append(f"Vs{k}_{_n(p)} s{k}_{_n(p)} 0 0")
        static_leaks.append(Leak(k, s.name, ()))
        static_specs.append(s)
        k += 1
    if static_leaks:
        lines = header(f"* pavelint leakage instances, corner {corner.name}", static_specs) + static + [".end"]
        deck.circuits.append(Circuit("\n".join(lines) + "\n", leaks=static_leaks))
    return deck


# ---------------------------------------------------------------------------
# waveform measurements

def crossing(t: np.ndarray, v: np.ndarray, th: float, rising: bool, t_lo: float, t_hi: float) -> float:
    """Time of the LAST crossing of th in the given direction inside [t_lo, t_hi]."""
    m = (t >= t_lo) & (t <= t_hi)
    idx = np.nonzero(m)[0]
    if len(idx) < 2:
        return math.nan
    tt, vv = t[idx[0]:idx[-1] + 1], v[idx[0]:idx[-1] + 1]
    d = vv - th
    hits = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0] if rising else np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    if not len(hits):
        return math.nan
    j = hits[-1]
    return _pchip_crossing(tt, vv, j, th)


def _pchip_slope(t, v, i) -> float:
    """Fritsch-Carlson slope at sample i (monotone where the data are)."""
    n = len(t)
    if i == 0 or i == n - 1:
        k = 0 if i == 0 else n - 2
        return (v[k + 1] - v[k]) / (t[k + 1] - t[k])
    h0, h1 = t[i] - t[i - 1], t[i + 1] - t[i]
    d0, d1 = (v[i] - v[i - 1]) / h0, (v[i + 1] - v[i]) / h1
    if d0 * d1 <= 0:
        return 0.0
    w0, w1 = 2 * h1 + h0, h1 + 2 * h0
    return (w0 + w1) / (w0 / d0 + w1 / d1)


def _pchip_crossing(t, v, j, th) -> float:
    """Crossing of th between samples j and j+1 on the monotone cubic through them."""
    h = t[j + 1] - t[j]
    m0, m1 = _pchip_slope(t, v, j) * h, _pchip_slope(t, v, j + 1) * h
    y0, y1 = v[j], v[j + 1]
    lo, hi = 0.0, 1.0
    f = lambda s: ((2*s**3 - 3*s**2 + 1) * y0 + (s**3 - 2*s**2 + s) * m0   # noqa: E731
                   + (-2*s**3 + 3*s**2) * y1 + (s**3 - s**2) * m1) - th
    flo = f(lo)
    for _ in range(50):
        mid = (lo + hi) / 2
        fm = f(mid)
        if (fm < 0) == (flo < 0):
            lo, flo = mid, fm
        else:
            hi = mid
    return float(t[j] + (lo + hi) / 2 * h)


def bdf2_charge(t: np.ndarray, y: np.ndarray) -> np.ndarray:
    """Running integral of y (q[0] = 0) with the variable-step BDF2 (gear 2) formula,
    the one the simulator (.option method=gear) used to turn device charges into
    these currents: the charge comes back as the simulator stepped it, where a
    trapezoid over the sampled currents misses part of each spike at a coarse step.
    First step (and any zero-length one) by backward Euler, as the simulator starts."""
    q = np.zeros(len(t))
    if len(t) > 1:
        q[1] = (t[1] - t[0]) * y[1]
    for n in range(2, len(t)):
        h, hp = t[n] - t[n - 1], t[n - 1] - t[n - 2]
        if hp <= 0:
            q[n] = q[n - 1] + h * y[n]
            continue
        w = h / hp
        q[n] = ((1 + w) * q[n - 1] - w * w / (1 + w) * q[n - 2] + h * y[n]) * (1 + w) / (1 + 2 * w)
    return q


def between(t: np.ndarray, q: np.ndarray, t_lo: float, t_hi: float) -> float:
    """Increase of a running integral q over [t_lo, t_hi] (q is smooth: linear interpolation)."""
    return float(np.interp(t_hi, t, q) - np.interp(t_lo, t, q))


class CornerChar:
    """Runs the characterisation of *specs* at one corner."""

    def __init__(self, corner: Corner, specs: list[CellSpec], workdir: Path, leak: bool = True):
        self.corner = corner
        self.specs = {s.name: s for s in specs}
        self.vdd = corner.vdd
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.deck = build_deck(corner, specs, self.workdir, leak)
        for old in self.workdir.glob(f"deck_{corner.name}_*.spice"):
            old.unlink()
        self.paths = []
        for n, circ in enumerate(self.deck.circuits):
            self.paths.append(self.workdir / f"deck_{corner.name}_{n}.spice")
            self.paths[-1].write_text(circ.text)
        self.t_start = time.perf_counter()
        self.sess = CornerSession(corner, self.paths)
        for path, circ in zip(self.paths, self.deck.circuits):
            names = ["time"]
            for b in circ.benches:
                names += [f"i{b.k}", f"vp{b.k}#branch", f"vb{b.k}#branch", f"vi{b.k}#branch"]
                names += [f"o{b.k}_{_n(o)}" for o in self.specs[b.cell].func.outputs]
            for lk in circ.leaks:
                names += [f"vp{lk.k}#branch", f"vb{lk.k}#branch"]
                names += [f"s{lk.k}_{_n(p)}" for p in self.specs[lk.cell].func.inputs]
                names += [f"o{lk.k}_{_n(o)}" for o in self.specs[lk.cell].func.outputs]
            self.sess.use(path)
            self.sess.save(names)
        self.points = 0   # arc-edge measurements made
        self.failed: dict[str, str] = {}   # cell -> why it could not be characterised
        self.tr_model: dict[tuple[str, str], tuple[float, float]] = {}
        self.tr_fast: dict[tuple[str, str], tuple[float, float]] = {}
        self.delay_model: dict[tuple[str, str], tuple[float, float]] = {}
        self.log: list[str] = []

    # -- analyses -------------------------------------------------------------
    def leakage(self) -> dict:
        """Leakage per cell and input vector: one op per circuit and vector index.

        Each cell's first bench (or its static instance) is set to the vector by
        altering its DC / PULSE sources; the static output levels are checked
        against the CDL function.  The bench side inputs are restored after."""
        inst: dict[str, tuple[int, int, str | None]] = {}     # cell -> (circuit, k, pulsed input)
        for ci, circ in enumerate(self.deck.circuits):
            for b in circ.benches:
                inst.setdefault(b.cell, (ci, b.k, b.input))
            for lk in circ.leaks:
                inst.setdefault(lk.cell, (ci, lk.k, None))
        vecs = {c: (sorted(self.specs[c].func.table) if self.specs[c].func.inputs else [()]) for c in inst}
        out: dict[str, list] = {c: [] for c in inst}
        for n in range(max((len(v) for v in vecs.values()), default=0)):
            for ci in sorted({inst[c][0] for c in inst}):
                todo = [c for c in sorted(inst) if inst[c][0] == ci and n < len(vecs[c])]
                if not todo:
                    continue
                self.sess.use(self.paths[ci])
                for c in todo:
                    _, k, pulsed = inst[c]
                    for p, v in zip(self.specs[c].func.inputs, vecs[c][n]):
                        lvl = f"{self.vdd * v:g}"
                        if p == pulsed:
                            self.sess.alter(f"@vi{k}[pulse]", f"= [ {lvl} {lvl} 0 1e-11 1e-11 1e-9 1e-8 ]")
                        else:
                            self.sess.alter(f"vs{k}_{_n(p)}", f"= {lvl}")
                self.sess.op()
                for c in todo:
                    _, k, _ = inst[c]
                    out[c].append(self._static(c, k, vecs[c][n]))
        for ci, circ in enumerate(self.deck.circuits):
            if circ.benches:
                self.sess.use(self.paths[ci])
            for b in circ.benches:
                for p, v in b.side:
                    self.sess.alter(f"vs{b.k}_{_n(p)}", f"= {self.vdd * v:g}")
        return out

    def _static(self, c: str, k: int, vector: tuple) -> dict:
        """Leakage entry of cell c (instance k) after an op at this input vector; a static
        output away from its CDL value marks the cell failed."""
        spec = self.specs[c]
        vec = dict(zip(spec.func.inputs, vector))
        i = -(self.sess.vec(f"vp{k}#branch")[0] + self.sess.vec(f"vb{k}#branch")[0])
        for o in spec.func.outputs:
            v = self.sess.vec(f"o{k}_{_n(o)}")[0]
            want = spec.func.value(o, vec) * self.vdd
            if abs(v - want) > 0.1 * self.vdd and c not in self.failed:
                why = spec.func.degraded.get(o, {}).get(tuple(vector))
                self.failed[c] = (
                    f"static output {o} = {v:.3f} V for inputs {vec}, the CDL function says "
                    f"{want:g} V" + (f" reached through a degraded ('{why}') path: not a full-swing "
                                    f"output, its edges cannot be measured with the 20-80 % "
                                    f"thresholds" if why else ""))
        when = "&".join(p if v else f"!{p}" for p, v in vec.items())
        # resolution 1e-7 nW: what is below is solver noise (e.g. -4e-8 nW)
        return {"when": when, "value": sig(round(i * self.vdd * 1e9, 7))}

    def _set_inputs(self, benches: list[Bench], slew: float, window: float) -> None:
        ramp = slew / (SLEW_HI - SLEW_LO)
        for b in benches:
            self.sess.alter(f"@vi{b.k}[pulse]",
                            f"= [ 0 {self.vdd:g} {T0 * 1e-9:.6g} {ramp * 1e-9:.6g} {ramp * 1e-9:.6g} "
                            f"{(window - ramp) * 1e-9:.6g} {4 * (T0 + 2 * window) * 1e-9:.6g} ]")

    def _set_loads(self, benches: list[Bench], loads: dict[tuple[str, str], float]) -> None:
        for b in benches:
            for o in self.specs[b.cell].func.outputs:
                # a failed cell (no load index) keeps being simulated with a nominal load
                self.sess.alter(f"cl{b.k}_{_n(o)}", f"= {loads.get((b.cell, o), 0.01) * 1e-12:.6g}")

    def _tran(self, slew: float, loads, timing) -> dict:
        """One tran per circuit over its two edge windows; ``timing(circuit)`` gives its
        (window, tmax) in ns.  Results per bench k."""
        res = {}
        for ci, circ in enumerate(self.deck.circuits):
            benches = [b for b in circ.benches if b.cell not in self.failed]
            if benches:
                res.update(self._tran_circuit(ci, benches, slew, loads, *timing(circ)))
        return res

    def _tran_circuit(self, ci: int, benches: list[Bench], slew: float, loads, window: float,
                      tmax: float) -> dict:
        """One tran of circuit ci; retried with a longer window while some output is
        unsettled.  A cell still unsettled after the retries is marked failed."""
        self.sess.use(self.paths[ci])
        for attempt in range(4):
            self._set_inputs(benches, slew, window)
            self._set_loads(benches, loads)
            tstop = T0 + 2 * window
            self.sess.tran(tmax * 1e-9, tstop * 1e-9, tmax * 1e-9)
            res, bad = self._measure(benches, loads, window)
            if not bad:
                return res
            self.log.append(f"slew {slew} window {window:.3g} ns: {'; '.join(bad.values())}; "
                            f"retry with {2 * window:.3g} ns")
            if attempt < 3:
                window *= 2
        for c, why in bad.items():
            self.failed.setdefault(c, f"outputs never settled or crossed the thresholds "
                                      f"(slew {slew} ns, window {window:.3g} ns): {why}")
        return self._measure(benches, loads, window)[0]

    def _measure(self, benches: list[Bench], loads, window: float) -> tuple[dict, dict]:
        t = self.sess.vec("time") * 1e9
        vdd = self.vdd
        res, bad = {}, {}
        for b in benches:
            if b.cell in self.failed or b.cell in bad:
                continue
            vin = self.sess.vec(f"i{b.k}")
            isup = -(self.sess.vec(f"vp{b.k}#branch") + self.sess.vec(f"vb{b.k}#branch"))
            iin = self.sess.vec(f"vi{b.k}#branch")
            qsup, qin = bdf2_charge(t, isup), bdf2_charge(t, iin)     # ns * A
            r = {}
            for edge, (lo, hi) in (("rise", (T0, T0 + window)), ("fall", (T0 + window, T0 + 2 * window))):
                in_rising = edge == "rise"
                t_in = crossing(t, vin, DELAY_TH * vdd, in_rising, lo, hi)
                e_sup = vdd * between(t, qsup, lo, hi) * 1e-9 * 1e12      # pJ
                q_in = between(t, qin, lo, hi) * 1e-9                      # C (into the source)
                cin = (-q_in if in_rising else q_in) / vdd * 1e12           # pF
                toggles = []
                if b.cell in bad:
                    break
                for o, sense in b.outs:
                    vo = self.sess.vec(f"o{b.k}_{_n(o)}")
                    out_rising = in_rising == (sense == "positive_unate")
                    final = vdd if out_rising else 0.0
                    if abs(np.interp(hi, t, vo) - final) > SETTLE * vdd:
                        bad[b.cell] = (f"{b.cell} {b.input}->{o} {edge} edge: "
                                       f"{np.interp(hi, t, vo):.3f} V at window end")
                        break
                    t50 = crossing(t, vo, DELAY_TH * vdd, out_rising, lo, hi)
                    t20 = crossing(t, vo, SLEW_LO * vdd, out_rising, lo, hi)
                    t80 = crossing(t, vo, SLEW_HI * vdd, out_rising, lo, hi)
                    if any(math.isnan(x) for x in (t_in, t50, t20, t80)):
                        bad[b.cell] = f"{b.cell} {b.input}->{o} {edge} edge: no threshold crossing"
                        break
                    toggles.append((o, out_rising, t50 - t_in, abs(t80 - t20)))
                if b.cell in bad:
                    break
                e_load = sum(loads[(b.cell, o)] * vdd * vdd for o, rising, *_ in toggles if rising)
                e_int = (e_sup - e_load) / len(toggles)
                for o, rising, d, tr in toggles:
                    r[(o, "rise" if rising else "fall")] = {"delay": d, "transition": tr, "energy": e_int}
                    self.points += 1
                r[("cin", edge)] = cin
            if b.cell not in bad:
                res[b.k] = r
        return res, bad

    # -- index selection ------------------------------------------------------
    def max_capacitance(self) -> dict[tuple[str, str], float]:
        """Load where the slower output transition reaches MAX_TRANSITION at the smallest slew."""
        meas = []
        timing: dict[str, tuple[float, float]] = {}      # cell -> (window, tmax) of the next probe
        for c in PROBE_LOADS:
            loads = {(b.cell, o): c for b in self.deck.benches for o in self.specs[b.cell].func.outputs}
            meas.append(self._tran(SLEW_INDEX[0], loads,
                                   lambda circ: timing.get(circ.benches[0].cell, (2.0, 0.004))))
            trs: dict[str, list[float]] = {}
            for b in self.deck.benches:
                trs.setdefault(b.cell, []).extend(
                    v["transition"] for k, v in meas[-1].get(b.k, {}).items() if k[0] != "cin")
            for cell, tr in trs.items():
                if tr:   # transitions grow ~linearly with the load: size the next probe's window
                    timing[cell] = (0.2 + 6 * max(tr) * PROBE_LOADS[-1] / c,
                                    max(0.004, min(tr) * PROBE_LOADS[-1] / c / 25))
        worst: dict[tuple[str, str], list[float]] = {}
        best: dict[tuple[str, str], list[float]] = {}
        late: dict[tuple[str, str], list[float]] = {}
        for m in meas:
            seen: dict[tuple[str, str], float] = {}
            fast: dict[tuple[str, str], float] = {}
            slow: dict[tuple[str, str], float] = {}
            for b in self.deck.benches:
                for (o, edge), v in m.get(b.k, {}).items():
                    if o == "cin":
                        continue
                    seen[(b.cell, o)] = max(seen.get((b.cell, o), 0.0), v["transition"])
                    fast[(b.cell, o)] = min(fast.get((b.cell, o), math.inf), v["transition"])
                    slow[(b.cell, o)] = max(slow.get((b.cell, o), 0.0), v["delay"])
            for key, v in seen.items():
                worst.setdefault(key, []).append(v)
                best.setdefault(key, []).append(fast[key])
                late.setdefault(key, []).append(slow[key])
        out = {}
        c1, c2 = PROBE_LOADS
        worst = {key: v for key, v in worst.items() if len(v) == 2 and key[0] not in self.failed}
        for key, (tr1, tr2) in sorted(worst.items()):
            slope = (tr2 - tr1) / (c2 - c1)
            if slope <= 0:
                self.failed.setdefault(key[0], f"output {key[1]} transition does not grow with load "
                                               f"({tr1:.4g} ns at {c1} pF, {tr2:.4g} ns at {c2} pF)")
                continue
            out[key] = sig(c2 + (MAX_TRANSITION - tr2) / slope, 3)
            self.log.append(f"{key[0]} {key[1]}: tr {tr1:.4g}/{tr2:.4g} ns at {c1}/{c2} pF -> "
                            f"max_capacitance {out[key]} pF")
        line = lambda tr1, tr2: (tr1 - (tr2 - tr1) / (c2 - c1) * c1, (tr2 - tr1) / (c2 - c1))  # noqa: E731
        # slower edge (windows) and faster edge (time step) of each output vs load
        self.tr_model = {key: line(*worst[key]) for key in out}
        self.tr_fast = {key: line(*best[key]) for key in out}
        self.delay_model = {key: line(*late[key]) for key in out}
        return out

    # -- the sweep ------------------------------------------------------------
    def sweep(self, load_index: dict[tuple[str, str], list[float]], points=None, slews=None) -> dict:
        """All (slew, load) points (or the given (i, j) list): raw per-bench results."""
        points = points or [(i, j) for i in range(N_INDEX) for j in range(N_INDEX)]
        slews = slews or SLEW_INDEX
        raw = {}
        if all(b.cell in self.failed for b in self.deck.benches):
            return {p: {} for p in points}
        for i, j in points:
            slew = slews[i]
            loads = {key: idx[j] for key, idx in load_index.items()}
            raw[(i, j)] = self._tran(slew, loads, lambda circ: self._timing(circ, slew, loads))
        return raw

    def _timing(self, circ: Circuit, slew: float, loads) -> tuple[float, float]:
        """(window, tmax) in ns of one circuit at one table point, from its cell's
        transition and delay models (max_capacitance)."""
        cell = circ.benches[0].cell
        mine = lambda model: {key: ab for key, ab in model.items() if key[0] == cell}  # noqa: E731
        tr_model, tr_fast, delay_model = mine(self.tr_model), mine(self.tr_fast), mine(self.delay_model)
        trs = [a + b * loads[key] for key, (a, b) in tr_model.items()] or [0.05]
        ramp = slew / (SLEW_HI - SLEW_LO)
        # long enough for the slowest output to settle: 5 transitions, or its delay
        # plus 3 (a window too short is retried at twice the length: a wasted run)
        late = [a + b * loads[key] + 3 * (ta + tb * loads[key])
                for key, (a, b) in delay_model.items()
                for ta, tb in [tr_model[key]]] or [0.0]
        window = 1.2 * ramp + 0.1 + max(5 * max(trs), max(late))
        # input ramps are exact (PULSE breakpoints); the step limit resolves the
        # fastest output edge at this point: <= 1/STEP_DIV of its estimated 20-80 time
        # (a slow input stretches the edges; a buffer regenerates them: >= ~0.03 x slew).
        fast = [max(a + b * loads[key], 0.002) for key, (a, b) in tr_fast.items()] or [0.05]
        tmax = max(0.001, max(min(fast), 0.04 * slew) / STEP_DIV)
        return window, tmax


def _table(raw, points, pick) -> list[list[float]]:
    tab = [[math.nan] * N_INDEX for _ in range(N_INDEX)]
    for (i, j) in points:
        tab[i][j] = pick(raw[(i, j)])
    return tab


def _worst(tables: list[list[list[float]]], how=max) -> list[list[float]]:
    return [[sig(how(t[i][j] for t in tables)) for j in range(N_INDEX)] for i in range(N_INDEX)]


def assemble(cc: CornerChar, raw: dict, load_index, max_cap, leakage, points) -> dict:
    """Raw bench results -> per-cell JSON-able record (tables indexed [slew][load])."""
    cells = {}
    mean = lambda xs: sum(xs) / len(xs)  # noqa: E731
    for name, spec in sorted(cc.specs.items()):
        if name in cc.failed:
            continue
        f = spec.func
        rec = {"area": spec.area, "width": spec.width, "height": spec.height, "class": spec.cls,
               "inputs": list(f.inputs), "outputs": list(f.outputs), "functions": dict(f.functions),
               "input_cap": {}, "output": {}, "arcs": [], "leakage": leakage.get(name, [])}
        benches = [b for b in cc.deck.benches if b.cell == name]
        for a in f.inputs:
            caps = {e: max(raw[MID][b.k][("cin", e)] for b in benches if b.input == a)
                    for e in ("rise", "fall")} if MID in raw and any(b.input == a for b in benches) else None
            if caps:
                rec["input_cap"][a] = {"rise": sig(caps["rise"]), "fall": sig(caps["fall"]),
                                       "cap": sig((caps["rise"] + caps["fall"]) / 2)}
        for o in f.outputs:
            if (name, o) in load_index:
                rec["output"][o] = {"max_capacitance": max_cap.get((name, o), load_index[(name, o)][-1]),
                                    "load_index": load_index[(name, o)]}
        for arc in f.arcs:
            groups = []
            if arc.sense == "non_unate":
                groups = [(st.sense, [st]) for st in arc.states]
            else:
                groups = [(arc.sense, arc.states)]
            for sense, states in groups:
                bs = [next(b for b in benches if b.input == arc.input and b.side == st.side) for st in states]
                entry = {"input": arc.input, "output": arc.output, "sense": sense,
                         "arc_sense": arc.sense,
                         "when": states[0].when if arc.sense == "non_unate" else None,
                         "sdf_cond": states[0].sdf_cond() if arc.sense == "non_unate" else None,
                         "states": [st.when for st in (arc.represents or states)],
                         "representatives": [st.when for st in states] if arc.represents else None}
                for oedge in ("rise", "fall"):
                    key = (arc.output, oedge)
                    entry[f"cell_{oedge}"] = _worst([_table(raw, points, lambda r, b=b: r[b.k][key]["delay"]) for b in bs])
                    entry[f"{oedge}_transition"] = _worst([_table(raw, points, lambda r, b=b: r[b.k][key]["transition"]) for b in bs])
                    entry[f"{oedge}_power"] = _worst([_table(raw, points, lambda r, b=b: r[b.k][key]["energy"]) for b in bs], how=lambda xs: mean(list(xs)))
                rec["arcs"].append(entry)
        cells[name] = rec
    return cells


def select_representatives(corner_key: str, spec: CellSpec, workdir: str) -> dict:
    """Every sensitising state of *spec* simulated once (mid slew, first probe load,
    one deck): {"reps": {(input, output, sense, output edge): side of the slowest state},
    "failed", and run statistics}.  Own process."""
    corner = CORNERS[corner_key]
    cc = CornerChar(corner, [spec], Path(workdir), leak=False)
    loads = {(spec.name, o): PROBE_LOADS[0] for o in spec.func.outputs}
    res = cc._tran(SLEW_INDEX[MID[0]], loads, lambda circ: (2.0, 0.01))   # ranking only
    stats = {"sims": cc.sess.n_sims, "load_s": cc.sess.load_seconds, "sim_s": cc.sess.sim_seconds}
    if spec.name in cc.failed:
        return {"reps": {}, "failed": cc.failed[spec.name], **stats}
    by_side = {(b.input, b.side): res[b.k] for b in cc.deck.benches}
    reps = {}
    for arc in spec.func.arcs:
        for st in arc.states:       # states are in sorted order: ties keep the first
            r = by_side[(arc.input, st.side)]
            for e in ("rise", "fall"):   # the slowest state for a rising output may not be for a falling one
                d = r[(arc.output, e)]["delay"]
                key = (arc.input, arc.output, st.sense, e)
                if key not in reps or d > reps[key][0] + 1e-6:
                    reps[key] = (d, st.side)
    return {"reps": {k: v[1] for k, v in reps.items()}, "failed": None, **stats}


def represent(spec: CellSpec, reps: dict) -> CellSpec:
    """*spec* with every (input, output, sense) class of its arcs replaced by one arc
    holding the class's representative states: the slowest for a rising and for a
    falling output (one state when they coincide; the tables take the worst of them)."""
    arcs = []
    for arc in spec.func.arcs:
        for sense in sorted({st.sense for st in arc.states}):
            cls = tuple(st for st in arc.states if st.sense == sense)
            sides = [reps[(arc.input, arc.output, sense, e)] for e in ("rise", "fall")]
            chosen = [st for st in cls if st.side in sides]
            arcs.append(Arc(arc.input, arc.output, chosen, represents=cls))
    func = CellFunction(spec.func.name, spec.func.inputs, spec.func.outputs, spec.func.table,
                        dict(spec.func.functions), arcs, spec.func.degraded)
    return CellSpec(spec.name, spec.width, spec.height, spec.cls, func, spec.netlist, spec.ports)


def characterise(corner_key: str, specs: list[CellSpec], workdir: str, load_index=None,
                 points=None, leak: bool = True, slew_index=None) -> dict:
    """Whole corner: leakage, max_capacitance probe, 5x5 sweep.  Runs in its own process.

    load_index (``{"cell/out": [..]}``) and points (``[(i, j)]``) restrict the
    run, slew_index replaces SLEW_INDEX (used by spot re-simulations)."""
    t0, t0_epoch = time.perf_counter(), time.time()
    corner = CORNERS[corner_key]
    cc = CornerChar(corner, specs, Path(workdir), leak=leak)
    t_loaded = time.perf_counter()
    leakage = cc.leakage() if leak else {}
    max_cap = cc.max_capacitance() if cc.deck.benches else {}   # also fits the window model
    li = {key: geometric(LOAD_MIN, mc) for key, mc in max_cap.items()}
    if load_index is not None:
        li = {tuple(k.split("/")): v for k, v in load_index.items()}
    points = [tuple(p) for p in points] if points else [(i, j) for i in range(N_INDEX) for j in range(N_INDEX)]
    t_sweep = time.perf_counter()
    raw = cc.sweep(li, points, slew_index)
    t_end = time.perf_counter()
    cells = assemble(cc, raw, li, max_cap, leakage, points)
    return {
        "corner": corner.name, "models": corner.models, "temp": corner.temp, "vdd": corner.vdd,
        "slew_index": list(slew_index or SLEW_INDEX), "cells": cells,
        "failed": dict(sorted(cc.failed.items())),
        "stats": {
            "load_s": round(cc.sess.load_seconds, 3),
            "sims": cc.sess.n_sims,
            "sim_s": round(cc.sess.sim_seconds, 3),
            "sweep_s": round(t_end - t_sweep, 3),
            "sweep_sims": len(points),
            "benches": len(cc.deck.benches),
            "leak_instances": len(cc.deck.leaks),
            "arc_points": cc.points,
            "wall_s": round(t_end - t0, 3),
            "after_load_s": round(t_end - t_loaded, 3),
            "log": cc.log,
            "start": t0_epoch,
            "end": time.time(),
        },
    }
