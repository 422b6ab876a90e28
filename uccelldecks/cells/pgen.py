from uccelldecks.layout.canvas import Canvas
from uccelldecks.layout.router import Router

SPREAD = 180
PASS_SPREAD = 360
PASS_SHIFT = 200
CHANNEL_CLEAR = 220
STACKED_SHIFT = 400


def pgen2_x1(circuit):
    canvas = Canvas(circuit, sites=18)
    canvas.frame()

    # chain and pass devices share one column pitch in both rows
    spread = {"*": SPREAD}
    upper = canvas.strip("p", 200, 3300, ["CLK", "MP9", "P", "MP8", "ckb", "MP5", "VDD", "MP4", "c1"],
                         {**spread, "MP9": PASS_SPREAD})
    lower = canvas.strip("n", 200, 480, ["CLK", "MN9", "P", "MN8", "cknot", "MN6", "VSS", "MN4", "c1"],
                         {**spread, "MN9": PASS_SPREAD})
    upper_b = canvas.strip("p", upper.right + 600, 3300, ["VDD", "MP6", "cknot"], spread)
    lower_b = canvas.strip("n", upper.right + 600, 480, ["VSS", "MN5.1", "ckb", "MN5.2", "VSS"], spread)
    canvas.tie(upper, lower, upper_b, lower_b)

    # the wide spread lets gate contacts sit at the least distance from the diffusion
    canvas.join_gates("MP8", "MN8")
    canvas.join_gates("MP4", "MN4")
    for device in ("MN5.1", "MN5.2"):
        canvas.gate_contact(device)
    low = max(lower.bottom_top(height)[1] for span, height in lower.shapes) + CHANNEL_CLEAR
    high = min(upper.bottom_top(height)[0] for span, height in upper.shapes) - CHANNEL_CLEAR
    canvas.gate_contact("MP6", y=min(upper_b.bottom_top(height)[0] for span, height in upper_b.shapes) - CHANNEL_CLEAR)
    for device in ("MN8", "MN4"):
        canvas.gate_contact(device, y=low)

    # MP5 and MN6 share a column, so MN6's contact steps aside under the short NMOS columns
    canvas.gate_contact("MP5", y=high)
    canvas.gate_contact("MN6", y=low, dx=STACKED_SHIFT)

    # the pass gates' contacts stand apart on both sides of their gate line
    canvas.gate_contact("MP9", y=high, dx=-PASS_SHIFT)
    canvas.gate_contact("MN9", y=low, dx=PASS_SHIFT)

    # pins on the lower contact columns
    for net in ("CLK", "P"):
        x, (bottom, top) = lower.column(net)
        canvas.pin(net, (x - 80, bottom + 70, x + 80, top - 70))

    Router(canvas).route_all(["P", "ckb", "cknot", "c1", "CLK"])
    return canvas
