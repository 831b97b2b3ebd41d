from __future__ import annotations

from .measure import receiver_swings
from .model import ArcTables, CellTables, PinTables, Vector
from .reduce import receiver_thresholds

QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def edge_of(result: dict, end: str, direction: str) -> dict:
    """The edge record of one reduced transient whose input (end "in") or output (end "out") moves in
    direction."""
    found = [e for e in result["edges"] if e[end] == direction]
    if len(found) != 1:
        raise ValueError(f"a reduced transient has {len(found)} {'input' if end == 'in' else 'output'} "
                         f"{direction} edges, expected 1")
    return found[0]


def quantities(result: dict) -> dict:
    """The NLDM entries of one point of one state: delay and transition per output edge."""
    q = {}
    for out in ("rise", "fall"):
        e = edge_of(result, "out", out)
        q["cell_" + out] = e["delay"]
        q[out + "_transition"] = e["slew"]
    return q


def nldm_values(job, m: int) -> dict:
    """The four NLDM tables of side state m on its grid, by quantity: rows by slew, columns by load."""
    w = job.widenings[m]
    points = {(s, c): quantities(job.results[m][(s, c)]) for s in w.slews for c in w.loads}
    return {q: [[points[(s, c)][q] for c in w.loads] for s in w.slews] for q in QUANTITIES}


def group_tables(job, m: int, thresholds: dict) -> ArcTables:
    """The timing group of side state m: its NLDM tables and CCS vectors on its own grid, and its
    receiver tables at the kit's middle load."""
    w, table = job.widenings[m], job.results[m]
    values = nldm_values(job, m)
    vectors = {"rise": [], "fall": []}
    for s in w.slews:
        for c in w.loads:
            for out in ("rise", "fall"):
                e = edge_of(table[(s, c)], "out", out)
                vectors[out].append(Vector(slew=s, load=c, reference_time=e["reference_time"],
                                           times=e["times"], currents=e["currents"]))
    return ArcTables(arc=job.arc, index_1=list(w.slews), index_2=list(w.loads),
                     cell_rise=values["cell_rise"], cell_fall=values["cell_fall"],
                     rise_transition=values["rise_transition"], fall_transition=values["fall_transition"],
                     output_current_rise=vectors["rise"], output_current_fall=vectors["fall"],
                     state=dict(job.states[m]), when=job.conditions[m],
                     receiver=group_receiver(job, m, thresholds))


def edge_capacitance(edge: dict, thresholds: dict) -> float:
    """Charge from the edge's start to the far slew threshold over that swing: (c1 s1 + c2 s2) / (s1 + s2)."""
    s1, s2 = receiver_swings(edge["in"], *receiver_thresholds(thresholds, edge["in"]))
    return (edge["c1"] * s1 + edge["c2"] * s2) / (s1 + s2)


def middle(job) -> tuple[float, float]:
    """The kit's middle slew and middle load of the arc."""
    return job.arc.index_1[len(job.arc.index_1) // 2], job.arc.index_2[len(job.arc.index_2) // 2]


def group_receiver(job, m: int, thresholds: dict) -> PinTables:
    """Receiver tables of state m's timing group, at each slew of its grid and the kit's middle load."""
    mid_slew, mid_load = middle(job)
    table = job.results[m]
    receiver = {(n, d): [] for n in ("c1", "c2") for d in ("rise", "fall")}
    for s in job.widenings[m].slews:
        for d in ("rise", "fall"):
            e = edge_of(table[(s, mid_load)], "in", d)
            receiver[("c1", d)].append(e["c1"])
            receiver[("c2", d)].append(e["c2"])
    capacitance = {d: edge_capacitance(edge_of(table[(mid_slew, mid_load)], "in", d), thresholds) for d in ("rise", "fall")}
    return PinTables(pin=job.arc.related_pin, capacitance=0.5 * (capacitance["rise"] + capacitance["fall"]),
                     rise_capacitance=capacitance["rise"], fall_capacitance=capacitance["fall"], index_1=list(job.widenings[m].slews),
                     receiver_capacitance1_rise=receiver[("c1", "rise")], receiver_capacitance1_fall=receiver[("c1", "fall")],
                     receiver_capacitance2_rise=receiver[("c2", "rise")], receiver_capacitance2_fall=receiver[("c2", "fall")])


def pin_tables(pin: str, jobs: list, thresholds: dict) -> PinTables:
    """Pin-level receiver tables and pin capacitances: the largest over the pin's timing groups, at
    the kit's middle load, on the slews that every one of those groups ran.

    Pin rise_capacitance and fall_capacitance are the charge from the edge's start to the far slew
    threshold over that swing, at the kit's middle slew; capacitance is their mean.
    """
    groups = [(j, m) for j in jobs for m in range(len(j.states))]
    if not groups:
        raise ValueError(f"input pin {pin} has no characterised arc")
    slews = sorted(set.intersection(*(set(j.widenings[m].slews) for j, m in groups)))
    receiver = {(n, d): [] for n in ("c1", "c2") for d in ("rise", "fall")}
    for s in slews:
        for d in ("rise", "fall"):
            edges = [edge_of(j.results[m][(s, middle(j)[1])], "in", d) for j, m in groups]
            receiver[("c1", d)].append(max(e["c1"] for e in edges))
            receiver[("c2", d)].append(max(e["c2"] for e in edges))
    caps = []
    for j, m in groups:
        r = j.results[m][middle(j)]
        rise, fall = (edge_capacitance(edge_of(r, "in", d), thresholds) for d in ("rise", "fall"))
        caps.append((0.5 * (rise + fall), rise, fall))
    return PinTables(pin=pin, capacitance=max(c[0] for c in caps), rise_capacitance=max(c[1] for c in caps),
                     fall_capacitance=max(c[2] for c in caps), index_1=slews,
                     receiver_capacitance1_rise=receiver[("c1", "rise")], receiver_capacitance1_fall=receiver[("c1", "fall")],
                     receiver_capacitance2_rise=receiver[("c2", "rise")], receiver_capacitance2_fall=receiver[("c2", "fall")])


def without_receiver(pt: PinTables) -> PinTables:
    """A pin's capacitances with its receiver model left out."""
    return PinTables(pin=pt.pin, capacitance=pt.capacitance, rise_capacitance=pt.rise_capacitance,
                     fall_capacitance=pt.fall_capacitance, index_1=None, receiver_capacitance1_rise=None,
                     receiver_capacitance1_fall=None, receiver_capacitance2_rise=None,
                     receiver_capacitance2_fall=None)


def build_tables(st) -> list[CellTables]:
    """CellTables of every configured cell, in the configuration's order, with the receiver model of
    each pin that the flavour's receiver_exclude names left out."""
    out = []
    th = st.thresholds()
    for cell in st.cells:
        jobs = [j for j in st.jobs if j.cell == cell.name]
        left_out = {p for p in cell.inputs if f"{cell.name}/{p}" in st.receiver_excluded}
        arcs = [group_tables(j, m, th) for j in jobs for m in range(len(j.states))]
        for at in arcs:
            if at.arc.related_pin in left_out:
                at.receiver = None
        pins = [pin_tables(p.name, [j for j in jobs if j.arc.related_pin == p.name], th)
                for p in cell.pins if p.direction == "input"]
        pins = [without_receiver(pt) if pt.pin in left_out else pt for pt in pins]
        out.append(CellTables(cell=cell, arcs=arcs, pins=pins))
    return out
