from uccelldecks.layout.canvas import Canvas
from uccelldecks.layout.router import Router


def pgen2_x1(circuit):
    canvas = Canvas(circuit, sites=16)
    canvas.frame()

    # chain and pass devices share one column pitch in both rows
    upper = canvas.strip("p", 200, 3300, ["CLK", "MP9", "P", "MP8", "ckb", "MP5", "VDD", "MP4", "c1"], {"*": 180})
    lower = canvas.strip("n", 200, 480, ["CLK", "MN9", "P", "MN8", "cknot", "MN6", "VSS", "MN4", "c1"], {"*": 180})
    upper_b = canvas.strip("p", upper.right + 900, 3300, ["VDD", "MP6", "cknot"], {"*": 180})
    lower_b = canvas.strip("n", upper.right + 900, 480, ["VSS", "MN5", "ckb"], {"*": 180})
    canvas.tie(upper, lower, upper_b, lower_b)

    # gate contacts
    canvas.join_gates("MP8", "MN8")
    canvas.join_gates("MP4", "MN4")
    for device in ("MP9", "MN9", "MP5", "MN6", "MP6", "MN5", "MN4"):
        canvas.gate_contact(device)
    canvas.gate_contact("MN8")

    # pins on the lower contact columns
    for net in ("CLK", "P"):
        x, (bottom, top) = lower.column(net)
        canvas.pin(net, (x - 80, bottom + 70, x + 80, top - 70))

    Router(canvas).route_all(["P", "ckb", "cknot", "c1", "CLK"])
    return canvas
