"""TCFF device table (one source for the schematic generator and the schematic-level benches).

Each device: name -> (type, drain, gate, source, width key). Widths come from a sizing dict.
Nodes: dn = !D (input stage), m/mb master, pm/sh the two shared (virtual) pull-up nodes,
s/sb slave, nc1/nc2 the clocked n-tails, Q = !s.
"""

DEVICES = {
    # input stage
    "P1": ("p", "dn", "D", "pm"),
    "N1": ("n", "dn", "D", "VGND"),
    # shared pull-ups and the clock switch joining them
    "P2": ("p", "pm", "m", "VPWR"),
    "P5": ("p", "sh", "mb", "VPWR"),
    "P6": ("p", "sh", "CLK", "pm"),
    # master
    "P3": ("p", "m", "dn", "sh"),
    "N2": ("n", "m", "dn", "VGND"),
    "N3": ("n", "m", "mb", "nc1"),
    "N4": ("n", "dn", "m", "nc1"),
    "N5": ("n", "nc1", "CLK", "VGND"),
    "P4": ("p", "mb", "m", "VPWR"),
    "N6": ("n", "mb", "m", "VGND"),
    # slave
    "P7": ("p", "sb", "s", "sh"),
    "P8": ("p", "s", "sb", "pm"),
    "N7": ("n", "s", "sb", "VGND"),
    "N11": ("n", "sb", "s", "VGND"),
    "N8": ("n", "s", "m", "nc2"),
    "N10": ("n", "sb", "mb", "nc2"),
    "N9": ("n", "nc2", "CLK", "VGND"),
    # output
    "P9": ("p", "Q", "s", "VPWR"),
    "N12": ("n", "Q", "s", "VGND"),
}

# Starting point of the design notes (um)
NOTES_SIZING = dict(P1=0.42, P2=1.26, P3=1.26, P4=0.42, P5=1.68, P6=1.26, P7=0.42, P8=0.42, P9=1.0,
                    **{f"N{i}": 0.42 for i in range(1, 12)}, N12=0.65)

# The sizing of flopmux tcff (um), see ../NOTES.md: P2 doubled (two 1.0 fingers) is what lets the master
# write through the hvt dead band at ss -40C; P6 (the clock PMOS) 1.0.
SIZING = {**{f"N{i}": 0.42 for i in range(1, 12)},
          **dict(P1=0.42, P2=2.0, P3=1.0, P4=0.42, P5=1.0, P6=1.0, P7=1.0, P8=0.42, P9=1.0, N6=0.65, N12=0.65)}
FINGERS = dict(P2=2)
# tcff_2: the output inverter doubled
SIZING_2 = dict(SIZING, P9=2.0, N12=1.3)
FINGERS_2 = dict(P2=2, P9=2, N12=2)

PINS = ["D", "CLK", "Q", "VGND", "VNB", "VPB", "VPWR"]
MODEL = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8_hvt"}


def spice(name, sizing, fingers=None):
    """A .subckt of the TCFF with `sizing` {dev: W}; `fingers` {dev: nf} splits a device into nf parallel ones."""
    fingers = fingers or {}
    out = [f".subckt {name} " + " ".join(PINS)]
    for dev, (t, d, g, s) in DEVICES.items():
        b = "VNB" if t == "n" else "VPB"
        nf = fingers.get(dev, 1)
        w = sizing[dev] / nf
        for k in range(nf):
            suf = f"_{k}" if nf > 1 else ""
            out.append(f"X{dev}{suf} {d} {g} {s} {b} {MODEL[t]} L=0.15 W={w:.3f} nf=1 "
                       f"ad={w*0.29:.4f} as={w*0.29:.4f} pd={2*(w+0.29):.4f} ps={2*(w+0.29):.4f}")
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"
