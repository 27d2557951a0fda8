# known-answer cases for layout/rules.py, each written here as a small GDS

import os
import subprocess
import sys
import tempfile

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")
TOP = "rules_case"

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
TOPMETAL2 = (134, 0)

# distances are to 1 nm, the disk and the bisection give at most 2 nm
TOLERANCE_UM = 0.002


class Case:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(layer[0], layer[1])
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, right, top, connected=True):
        self.box(ACTIV, left, bottom, right, top)
        self.box(PSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
        if connected:
            x = (left + right) / 2
            y = (bottom + top) / 2
            self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
            self.box(METAL1, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def nplus(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)

    def pair(self, layer, width, space, run, x=0.0, y=0.0):
        self.box(layer, x, y, x + width, y + run)
        self.box(layer, x + width + space, y, x + 2 * width + space, y + run)

    def write(self, folder):
        path = os.path.join(folder, self.name + ".gds")
        self.layout.write(path)
        return path


def run_script(path, top=TOP):
    result = subprocess.run(
        [sys.executable, SCRIPT, path, top], capture_output=True, text=True, timeout=600
    )
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            figures[name.strip()] = float(value)
    return result.returncode, figures, result.stdout + result.stderr


def layouts():
    cases = []

    # clean: a tie 5 um from its N+ area, every wide line at its rule's space
    case = Case("clean")
    case.tie(0, 0, 2, 10)
    case.nplus(7, 4, 8, 5)
    case.box(NWELL, 40, 0, 60, 20)
    case.box(ACTIV, 45, 5, 47, 7)
    case.pair(METAL1, 0.4, 0.3, 2, x=100)
    case.pair(METAL2, 0.5, 0.3, 2, x=100)
    case.pair(METAL3, 12, 0.7, 12, x=120)
    case.pair(TOPMETAL2, 6, 6, 60, x=200)
    cases.append((case, 0, {"lub_violations": 0, "lub_worst_distance_um": 6.0,
                            "wide_space_violations": 0, "m1_e_worst_space_um": 0.3,
                            "m2_e_worst_space_um": 0.3, "m3_f_worst_space_um": 0.7,
                            "tm2_br_worst_space_um": 6.0}))

    # LU.b
    case = Case("lub_far")
    case.tie(0, 0, 2, 10)
    case.nplus(26, 4, 27, 5)
    cases.append((case, 1, {"lub_violations": 1, "lub_worst_distance_um": 25.0,
                            "lub_worst_margin_um": -5.0, "wide_space_violations": 0}))

    case = Case("lub_inside")
    case.tie(0, 0, 2, 10)
    case.nplus(20, 4, 21, 5)
    cases.append((case, 0, {"lub_violations": 0, "lub_worst_distance_um": 19.0,
                            "lub_worst_margin_um": 1.0}))

    # near end 5 um from the tie, far end 25 um
    case = Case("lub_long_strip")
    case.tie(0, 0, 2, 10)
    case.nplus(7, 4, 27, 5)
    cases.append((case, 1, {"lub_violations": 1, "lub_worst_distance_um": 25.0}))

    # 15 um in x and y is 21.2 um away, not 15
    case = Case("lub_diagonal")
    case.tie(0, 0, 2, 2)
    case.nplus(16, 16, 17, 17)
    cases.append((case, 1, {"lub_violations": 1, "lub_worst_distance_um": 21.2132}))

    case = Case("lub_diagonal_inside")
    case.tie(0, 0, 2, 2)
    case.nplus(14, 14, 15, 15)
    cases.append((case, 0, {"lub_violations": 0, "lub_worst_distance_um": 18.3848}))

    # P+ with no contact under Metal1 is no tie
    case = Case("lub_unconnected")
    case.tie(0, 0, 2, 10, connected=False)
    case.nplus(7, 4, 8, 5)
    cases.append((case, 1, {"lub_violations": 1, "lub_ties": 0}))

    # N+ inside NWell is not measured
    case = Case("lub_in_well")
    case.tie(0, 0, 2, 10)
    case.box(NWELL, 30, 0, 40, 10)
    case.nplus(33, 4, 34, 5)
    cases.append((case, 0, {"lub_violations": 0, "lub_nplus_areas": 0}))

    # worst of two, in both orders
    case = Case("lub_two_far_near_first")
    case.tie(0, 0, 2, 10)
    case.nplus(22, 2, 23, 3)
    case.nplus(26, 6, 27, 7)
    cases.append((case, 1, {"lub_violations": 2, "lub_worst_distance_um": 25.0}))

    case = Case("lub_two_far_far_first")
    case.tie(0, 0, 2, 10)
    case.nplus(26, 2, 27, 3)
    case.nplus(22, 6, 23, 7)
    cases.append((case, 1, {"lub_violations": 2, "lub_worst_distance_um": 25.0}))

    # Metal1
    case = Case("m1_tight")
    case.pair(METAL1, 0.4, 0.2, 2)
    cases.append((case, 1, {"m1_e_violations": 1, "m1_e_worst_space_um": 0.2,
                            "wide_space_violations": 1, "wide_space_worst_margin_um": -0.02}))

    case = Case("m1_at_rule")
    case.pair(METAL1, 0.4, 0.22, 2)
    cases.append((case, 0, {"m1_e_violations": 0, "m1_e_worst_space_um": 0.22,
                            "wide_space_worst_margin_um": 0.0}))

    case = Case("m1_narrow")
    case.pair(METAL1, 0.3, 0.2, 2)
    cases.append((case, 0, {"m1_e_violations": 0, "wide_space_violations": 0}))

    case = Case("m1_short_run")
    case.pair(METAL1, 0.4, 0.2, 1.0)
    cases.append((case, 0, {"m1_e_violations": 0}))

    # one wide line beside a narrow one still counts
    case = Case("m1_wide_beside_narrow")
    case.box(METAL1, 0, 0, 0.4, 2)
    case.box(METAL1, 0.6, 0, 0.76, 2)
    cases.append((case, 1, {"m1_e_violations": 1, "m1_e_worst_space_um": 0.2}))

    # Metal2
    case = Case("m2_tight")
    case.pair(METAL2, 0.5, 0.23, 2)
    cases.append((case, 1, {"m2_e_violations": 1, "m2_e_worst_space_um": 0.23,
                            "wide_space_worst_margin_um": -0.01}))

    case = Case("m2_at_rule")
    case.pair(METAL2, 0.5, 0.24, 2)
    cases.append((case, 0, {"m2_e_violations": 0, "m2_e_worst_space_um": 0.24}))

    # Metal3 wide pair
    case = Case("m3_wide_tight")
    case.pair(METAL3, 12, 0.5, 12)
    cases.append((case, 1, {"m3_f_violations": 1, "m3_e_violations": 0,
                            "m3_f_worst_space_um": 0.5, "wide_space_worst_margin_um": -0.1}))

    case = Case("m3_wide_at_rule")
    case.pair(METAL3, 12, 0.6, 12)
    cases.append((case, 0, {"m3_f_violations": 0, "m3_f_worst_space_um": 0.6}))

    # TopMetal2
    case = Case("tm2_tight")
    case.pair(TOPMETAL2, 6, 4, 60)
    cases.append((case, 1, {"tm2_br_violations": 1, "tm2_br_worst_space_um": 4.0,
                            "wide_space_worst_margin_um": -1.0}))

    case = Case("tm2_at_rule")
    case.pair(TOPMETAL2, 6, 5, 60)
    cases.append((case, 0, {"tm2_br_violations": 0, "tm2_br_worst_space_um": 5.0}))

    case = Case("tm2_short_run")
    case.pair(TOPMETAL2, 6, 4, 40)
    cases.append((case, 0, {"tm2_br_violations": 0}))

    # worst margin over two rules, in both orders
    case = Case("worst_m1_first")
    case.pair(METAL1, 0.4, 0.21, 2)
    case.pair(METAL2, 0.5, 0.20, 2, x=10)
    cases.append((case, 1, {"wide_space_violations": 2, "wide_space_worst_margin_um": -0.04}))

    case = Case("worst_m2_first")
    case.pair(METAL2, 0.5, 0.23, 2)
    case.pair(METAL1, 0.4, 0.20, 2, x=10)
    cases.append((case, 1, {"wide_space_violations": 2, "wide_space_worst_margin_um": -0.02}))

    # worst space of one rule, two gaps in both orders
    case = Case("m1_two_gaps_near_first")
    case.pair(METAL1, 0.4, 0.20, 2)
    case.pair(METAL1, 0.4, 0.21, 2, x=10)
    cases.append((case, 1, {"m1_e_violations": 2, "m1_e_worst_space_um": 0.20}))

    case = Case("m1_two_gaps_far_first")
    case.pair(METAL1, 0.4, 0.21, 2)
    case.pair(METAL1, 0.4, 0.20, 2, x=10)
    cases.append((case, 1, {"m1_e_violations": 2, "m1_e_worst_space_um": 0.20}))

    return cases


def check(name, expected_code, expected, code, figures, output):
    problems = []
    if code != expected_code:
        problems.append(f"exit {code}, expected {expected_code}")
    for key, value in expected.items():
        if key not in figures:
            problems.append(f"{key} not printed")
        elif abs(figures[key] - value) > TOLERANCE_UM:
            problems.append(f"{key} = {figures[key]}, expected {value}")
    if problems:
        print(f"FAIL {name}: " + "; ".join(problems))
        print("  " + output.strip().replace("\n", "\n  "))
        return False
    print(f"ok   {name}")
    return True


def main():
    passed = 0
    failed = 0
    with tempfile.TemporaryDirectory() as folder:
        for case, expected_code, expected in layouts():
            code, figures, output = run_script(case.write(folder))
            if check(case.name, expected_code, expected, code, figures, output):
                passed += 1
            else:
                failed += 1

        # inputs that cannot be measured
        garbled = os.path.join(folder, "garbled.gds")
        with open(garbled, "wb") as handle:
            handle.write(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 8)
        empty_file = os.path.join(folder, "empty.gds")
        open(empty_file, "wb").close()
        empty_cell = Case("empty_cell")
        empty_cell.layout.layer(1, 0)
        clean = layouts()[0][0].write(folder)
        bad_inputs = [
            ("missing_file", os.path.join(folder, "absent.gds"), TOP),
            ("garbled_file", garbled, TOP),
            ("empty_file", empty_file, TOP),
            ("empty_cell", empty_cell.write(folder), TOP),
            ("missing_top_cell", clean, "no_such_cell"),
        ]
        for name, path, top in bad_inputs:
            code, figures, output = run_script(path, top)
            if check(name, 2, {}, code, figures, output) and "lub_violations" not in figures:
                passed += 1
            else:
                failed += 1

    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
