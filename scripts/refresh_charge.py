# Charge-conservation model of the capacitor loop on an extracted caparray netlist
import argparse

import numpy as np

UNIT = 18.2 * 18.2 * 1.5e-15 + 40e-18 * 2 * (18.2 + 18.2)
CO = 16 * UNIT

# array pins that are OTA nodes in the network
ALIAS = {"C2T_P": "S1P", "C2T_N": "S1N", "C2B_P": "A1P", "C2B_N": "A1N",
         "C4T_P": "S2P", "C4T_N": "S2N", "C4B_P": "A2P", "C4B_N": "A2N"}
SWITCHED = ["C%d%s_%s" % (n, plate, side) for n in (1, 3, 5) for plate in "TB" for side in "PN"]

GROUPS = {
    "AZ": [("A1P", "G1P"), ("A1N", "G1N"), ("A2P", "G2P"), ("A2N", "G2N")],
    "SCM": [("S1P", "VCMI"), ("S1N", "VCMI"), ("S2P", "VCMI"), ("S2N", "VCMI")],
    "C2RST": [("S1P", "S1N"), ("A1P", "A1N")],
    "C4RST": [("S2P", "S2N"), ("A2P", "A2N")],
    "C1TS": [("C1T_P", "S1P"), ("C1T_N", "S1N")],
    "C1TC": [("C1T_P", "VCMI"), ("C1T_N", "VCMI")],
    "C3TS": [("C3T_P", "S2P"), ("C3T_N", "S2N")],
    "C3TC": [("C3T_P", "VCMI"), ("C3T_N", "VCMI")],
    "C5TS": [("C5T_P", "S1P"), ("C5T_N", "S1N")],
    "C5TC": [("C5T_P", "VCMI"), ("C5T_N", "VCMI")],
    "C1BR": [("C1B_P", "VREFP"), ("C1B_N", "VREFN")],
    "C1BA": [("C1B_P", "A2P"), ("C1B_N", "A2N")],
    "C1BC": [("C1B_P", "VCM"), ("C1B_N", "VCM")],
    "C3BV": [("C3B_P", "VINP"), ("C3B_N", "VINN")],
    "C3BC": [("C3B_P", "VCM"), ("C3B_N", "VCM")],
    "C3BA": [("C3B_P", "A1P"), ("C3B_N", "A1N")],
    "C3BX": [("C3B_P", "A1N"), ("C3B_N", "A1P")],
    "C5BC": [("C5B_P", "VCM"), ("C5B_N", "VCM")],
    "C5BS": [("C5B_P", "A2P"), ("C5B_N", "A2N")],
    "C5BX": [("C5B_P", "A2N"), ("C5B_N", "A2P")],
}
OTAS = [("A1P", "A1N", "G1P", "G1N"), ("A2P", "A2N", "G2P", "G2N")]


def read_array(path):
    caps = {}
    for line in open(path):
        fields = line.split()
        if len(fields) < 4:
            continue
        if fields[0].startswith("X") and "cap_cmim" in line:
            a, b, value = fields[1], fields[2], UNIT
        elif fields[0].startswith("C"):
            a, b, value = fields[1], fields[2], float(fields[3])
        else:
            continue
        if a != b:
            key = tuple(sorted((a, b)))
            caps[key] = caps.get(key, 0.0) + value
    return caps


class Loop:
    def __init__(self, array, vin, gain, cag):
        self.caps = {}
        for (a, b), c in array.items():
            self.add(ALIAS.get(a, a), ALIAS.get(b, b), c)

        # offset capacitors, gates and the network's estimated wire loads
        for side in "PN":
            for ota in "12":
                self.add("G" + ota + side, "S" + ota + side, CO)
                self.add("G" + ota + side, "VSS", 50e-15)
                self.add("G" + ota + side, "A" + ota + side, cag)
                self.add("S" + ota + side, "VSS", 15e-15)
                self.add("A" + ota + side, "VSS", 30e-15)

        # 1 aF to VSS keeps a floating capacitor's two plates solvable
        for node in SWITCHED:
            self.add(node, "VSS", 1e-18)

        self.gain = gain
        self.sources = {"VSS": 0.0, "VCM": 0.55, "VCMI": 0.3, "VREFP": 0.8, "VREFN": 0.3,
                        "VINP": 0.55 + vin / 2, "VINN": 0.55 - vin / 2}
        nodes = {n for key in self.caps for n in key}
        self.nodes = sorted(nodes - set(self.sources))
        self.index = {n: i for i, n in enumerate(self.nodes)}
        self.v = {n: (0.3 if n[0] == "S" or n[2:3] == "T" else 0.55) for n in self.nodes}
        self.v.update(self.sources)
        self.neighbours = {}
        for (a, b), c in self.caps.items():
            self.neighbours.setdefault(a, []).append((b, c))
            self.neighbours.setdefault(b, []).append((a, c))

    def add(self, a, b, c):
        if c:
            key = tuple(sorted((a, b)))
            self.caps[key] = self.caps.get(key, 0.0) + c

    def charge(self, node):
        return sum(c * (self.v[node] - self.v[m]) for m, c in self.neighbours[node])

    def step(self, *groups):
        parent = {}

        def find(x):
            while parent.get(x, x) != x:
                x = parent[x]
            return x

        for group in groups:
            for a, b in GROUPS[group]:
                ra, rb = find(a), find(b)
                if ra != rb:
                    parent[ra] = rb

        # every switch opens in the gap, so each node enters the half-cycle with its own charge
        charge = {n: self.charge(n) for n in self.nodes}
        clusters = {}
        for n in self.nodes:
            clusters.setdefault(find(n), []).append(n)
        driven = {find(s): s for s in self.sources}

        size = len(self.nodes)
        matrix = np.zeros((size, size))
        rhs = np.zeros(size)
        row = 0
        for root, members in clusters.items():
            first = members[0]
            for m in members[1:]:
                matrix[row, self.index[m]], matrix[row, self.index[first]] = 1, -1
                row += 1
            if root in driven:
                matrix[row, self.index[first]] = 1
                rhs[row] = self.sources[driven[root]]
                row += 1
            elif not any(o[0] in members or o[1] in members for o in OTAS):
                for m in members:
                    for k, c in self.neighbours[m]:
                        matrix[row, self.index[m]] += c
                        if k in self.index:
                            matrix[row, self.index[k]] -= c
                        else:
                            rhs[row] += c * self.sources[k]
                    rhs[row] += charge[m]
                row += 1

        # OTA outputs: common mode at VCM, and the differential gain unless the reset shorts them
        for p, n, gp, gn in OTAS:
            matrix[row, self.index[p]], matrix[row, self.index[n]] = 0.5, 0.5
            rhs[row] = 0.55
            row += 1
            if find(p) != find(n):
                matrix[row, self.index[p]], matrix[row, self.index[n]] = 1, -1
                matrix[row, self.index[gp]] += self.gain
                matrix[row, self.index[gn]] -= self.gain
                row += 1

        solution = np.linalg.solve(matrix, rhs)
        for n in self.nodes:
            self.v[n] = solution[self.index[n]]

    def diff(self, name):
        return self.v[name + "P"] - self.v[name + "N"]


def convert(array, vin, gain, cag):
    loop = Loop(array, vin, gain, cag)

    # cycles 0 to 3
    for half in range(2):
        loop.step("AZ", "SCM", "C5TC", "C5BC")
    for half in range(2):
        loop.step("C2RST", "C4RST", "C1TC", "C1BR", "C3TC", "C3BV")
    loop.step("C2RST", "C4RST")
    loop.step("C1TS", "C1BC", "C3TS", "C3BC")
    loop.step()
    loop.step()

    # t1 to t6 of each bit, two half-cycles each
    references, code = [loop.diff("A1")], 0
    for bit in range(10):
        b = loop.diff("A2") > 0
        code = 2 * code + b
        c5 = "C5BS" if b else "C5BX"
        loop.step("C1TC", "C1BA", "C3TC", "C3BA")
        loop.step()
        loop.step("C2RST", "C4RST", "C5TC", "C5BC")
        loop.step("C1TS", "C1BC", "C3TS", "C3BC")
        loop.step("C5TS", "C1TC", "C1BA", c5)
        loop.step("C5TS", "C1TC", "C1BA", c5)
        loop.step("C3TC", "C3BA", "C4RST", "C5TC", "C5BC")
        loop.step()
        loop.step("C3TS", "C3BX")
        loop.step("C3TS", "C3BX")
        loop.step("C2RST")
        loop.step("C1TS", "C1BC")
        references.append(loop.diff("A1"))
    return code, references


def edge(array, code, gain, cag):
    low, high = (code - 520) / 1024, (code - 504) / 1024
    for _ in range(30):
        middle = (low + high) / 2
        if convert(array, middle, gain, cag)[0] >= code:
            high = middle
        else:
            low = middle
    return (low + high) / 2 * 1024 + 512 - code


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("--gain", type=float, default=1e9)
    parser.add_argument("--cag", type=float, default=0.0, help="OTA input to own-side output (fF)")
    args = parser.parse_args()
    array = read_array(args.netlist)
    cag = args.cag * 1e-15

    for vin in (-0.4634, 0.4575):
        code, references = convert(array, vin, args.gain, cag)
        steps = [later / earlier for earlier, later in zip(references, references[1:])]
        print("vin %+.4f: code %d, reference %.5f to %.5f, refresh gain %.5f to %.5f"
              % (vin, code, references[0], references[-1], min(steps), max(steps)))
    for code in (37, 300, 515, 980):
        print("edge of %d: %+.2f LSB" % (code, edge(array, code, args.gain, cag)))


if __name__ == "__main__":
    main()
