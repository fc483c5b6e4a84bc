#!/usr/bin/env python3
"""Types out the comparator's DAC unit stacks as pasted into design/comparator.spice: the bit
stacks (1, 2, 4 stacks of 8 series nb units, W=2 L=2) and the fixed half unit (8 series W=1 L=2)
that sits always on below the switch XSH."""
ad = lambda w: f"nf=1 ad={0.29*w:.4g} as={0.29*w:.4g} pd={2*(w+0.29):.4g} ps={2*(w+0.29):.4g}"
for bit, n in ((0, 1), (1, 2), (2, 4)):
    for k in range(n):
        print(f"* bit {bit}, stack {k}: 8 units in series on nb (one W=2 L=16 composite at 1/8 of a unit's current)")
        nodes = [f"u{bit}"] + [f"u{bit}{k}_{j}" for j in range(1, 8)] + ["vss"]
        for j in range(8):
            print(f"XU{bit}{k}{j} {nodes[j]} nb {nodes[j+1]} vss sky130_fd_pr__nfet_01v8 L=2 W=2 {ad(2)}")
print("* fixed half unit, always on: 8 in series on nb at half a unit's W (one W=1 L=16 composite),")
print("* Ih = Iu/2 at code 0, so code 0 regenerates (loop ~half a step); it adds equally to every")
print("* code, so the steps are unchanged. Same L and series count as a unit: it fits a DAC row.")
nodes = ["uh"] + [f"uh_{j}" for j in range(1, 8)] + ["vss"]
for j in range(8):
    print(f"XUH{j} {nodes[j]} nb {nodes[j+1]} vss sky130_fd_pr__nfet_01v8 L=2 W=1 {ad(1)}")
