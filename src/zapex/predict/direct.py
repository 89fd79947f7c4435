"""Direct ngspice transients of one arc (decks/tran_arc.sp), the reference for the prediction.

Input: linear ramp whose 10-90 % time is the slew (full swing slew/0.8); the first edge is the
arc's input edge, the second the opposite one. Time step and stop scale with an a-priori delay
estimate so that a 0.15 V run (microseconds) and a 0.70 V run (picoseconds) both resolve the edge.
"""
from __future__ import annotations

from ..cells.netlist import load_cell, write_netlist
from ..kit import find_kit
from ..sim import Job, render_deck

RELTOL = 1e-4


def tran_job(cell: str, pin: str, side: dict[str, int], input_rising: bool, out_rising: bool, vdd: float,
             temp_c: float, slew: float, c_load: float, t_est: float, process: str = "tt", uic: bool = False) -> Job:
    """Transient with .measure delay1/slew1 (the arc's edge) and delay2/slew2 (opposite edge);
    uic=True uses decks/tran_arc_uic.sp (no operating point at t=0), the retry for a failed start."""
    kit = find_kit()
    card = kit.model_card(process)
    net = load_cell(cell)
    path = write_netlist(net)
    r = slew / 0.8
    tstep = max(t_est / 200, 2e-15)      # ramp corners are PWL breakpoints, resolved anyway
    settle = 8 * t_est + r
    t1 = 2 * t_est + 1e-12
    t2 = t1 + r + settle
    tstop = t2 + r + settle
    v0, v1 = (0.0, vdd) if input_rising else (vdd, 0.0)
    sides = "\n".join(f"V_{p} {p} 0 {vdd * v}" for p, v in side.items())
    e_in1, e_out1 = ("rise" if input_rising else "fall"), ("rise" if out_rising else "fall")
    e_in2, e_out2 = ("fall" if input_rising else "rise"), ("fall" if out_rising else "rise")
    fr1, to1 = (0.1 * vdd, 0.9 * vdd) if out_rising else (0.9 * vdd, 0.1 * vdd)
    deck = render_deck("tran_arc_uic.sp" if uic else "tran_arc.sp", cell=cell, pin=pin, out=net.outputs[0], vdd=vdd, temp_c=temp_c,
                       slew=f"{slew:g}", c_load=f"{c_load:g}", model_card=card, netlist=path, reltol=RELTOL,
                       v0=v0, v1=v1, t1=f"{t1:.6g}", t1e=f"{t1 + r:.6g}", t2=f"{t2:.6g}", t2e=f"{t2 + r:.6g}",
                       side_sources=sides, ports=" ".join(net.ports), tstep=f"{tstep:.4g}",
                       tstop=f"{tstop:.6g}", vmid=vdd / 2, in_edge1=e_in1, out_edge1=e_out1,
                       in_edge2=e_in2, out_edge2=e_out2, vfrom_1=fr1, vto_1=to1, vfrom_2=to1, vto_2=fr1)
    return Job(deck, (card, path), f"direct {cell} {pin} {side} {vdd}V {temp_c}C {slew:g} {c_load:g}" + (" uic" if uic else ""),
               osdi=kit.osdi, measures=("delay1", "slew1", "delay2", "slew2"), keep_raw=False)
