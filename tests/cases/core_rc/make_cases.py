"""Writes the small R+C netlists of tests/test_core_rc.py: python3 make_cases.py in this folder."""

BASEBAND = {1: "BIP", 2: "BIN", 3: "BIP", 4: "BIN", 5: "BQP", 6: "BQN", 7: "BQP", 8: "BQN"}
OUTPUT = {1: "OUTP", 2: "OUTP", 3: "OUTN", 4: "OUTN", 5: "OUTP", 6: "OUTP", 7: "OUTN", 8: "OUTN"}


def core_lines():
    lines = ["* small core in the form of an R+C extraction, two fingers a device, written by make_cases.py",
             ".subckt upc_core BIP BIN BQP BQN LA1 LA2 LA3 LA4 LA5 LA6 LA7 LA8 VB1 OUTP OUTN VDD VSS"]
    n = 0
    for k in range(1, 9):
        for f in (1, 2):
            # the second finger has drain and source swapped, as Magic writes half of them
            b = [f"VSS__b{k}s{f}", f"z{k}__g{k}", f"{OUTPUT[k]}__d{k}{f}"]
            a = [f"z{k}__a{k}{f}", "VB1__v", f"{BASEBAND[k]}__s{k}{f}"]
            if f == 2:
                b.reverse()
                a.reverse()
            lines.append(f"X{n} {' '.join(b)} VSS__w{k} sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5.75 l=0.4")
            lines.append(f"X{n + 1} {' '.join(a)} VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.25")
            lines.append(f"X{n + 2} z{k}__l{k}{f} VB1 LA{k} VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=7 l=0.15")
            n += 3
        lines.append(f"X{n} VDD__t{k} z{k}__r{k} VSS sky130_fd_pr__res_high_po_5p73 l=36.15")
        lines.append(f"Rw{k} z{k} z{k}__g{k} 1.5")
        n += 1
    lines.append(f"X{n} VSS__d VSS__d VSS__d VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=0 ps=0 w=5.75 l=0.4")
    lines.append("Cw0 z1__g1 VSS 1e-15")
    lines.append(".ends upc_core")
    return lines


def main():
    lines = core_lines()
    with open("two_fingers.spice", "w") as out:
        out.write("\n".join(lines) + "\n")
    # both type-B fingers of combiner 8 left out, as a broken extraction would
    with open("missing_b8.spice", "w") as out:
        out.write("\n".join(line for line in lines if not (line.startswith("X") and "z8__g8" in line)) + "\n")


if __name__ == "__main__":
    main()
