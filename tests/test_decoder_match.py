# ------------------------------------------------------------------
# test_decoder_match.py   known answers and errors for decoder_match
# ------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("decoder_match", BENCHES / "decoder_match.py")
match = importlib.util.module_from_spec(spec)
spec.loader.exec_module(match)

# {en, sel1, sel0} to d0 d1 d2 d3 ri rq
TABLE = {0: "000000", 1: "000000", 2: "000000", 3: "000000",
         4: "100001", 5: "010010", 6: "001001", 7: "000110"}


# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

def rtl_output(table=TABLE, skip=(), extra=""):
    lines = [f"code {code:03b} outputs {bits}" for code, bits in table.items() if code not in skip]
    return "\n".join(["VCD info: nothing", *lines, extra, "done"])


def rtl_table(table=TABLE):
    return {code: [int(bit) for bit in bits] for code, bits in table.items()}


def levels(table=TABLE, vdd=1.8):
    return {code: [vdd] + [vdd * int(bit) for bit in bits] for code, bits in table.items()}


def write_record(path, table=TABLE, vdd=1.8, stop=40e-9, header=None):
    time = np.linspace(0, stop, 801)
    columns = [np.full_like(time, vdd)]
    for output in range(6):
        column = np.zeros_like(time)
        for code, bits in table.items():
            inside = (time >= code * match.STEP_S) & (time < (code + 1) * match.STEP_S)
            column[inside] = vdd * int(bits[output])
        columns.append(column)
    names = header or ["time", "v(vdd)"] + [f"v({name})" for name in match.OUTPUTS]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([time, *columns]), fmt="%.9e")
    return path


# ------------------------------------------------------------------
# RTL table
# ------------------------------------------------------------------

def test_rtl_table_is_read_in_code_order():
    assert match.read_rtl(rtl_output()) == rtl_table()


def test_rtl_table_fails_on_a_missing_code():
    with pytest.raises(match.MatchError, match="expected 0 to 7"):
        match.read_rtl(rtl_output(skip=(5,)))


def test_rtl_table_fails_on_a_repeated_code():
    with pytest.raises(match.MatchError, match="twice"):
        match.read_rtl(rtl_output(extra="code 011 outputs 000000"))


def test_rtl_table_fails_on_an_unknown_output():
    table = {**TABLE, 4: "1000x1"}
    with pytest.raises(match.MatchError, match="not all known"):
        match.read_rtl(rtl_output(table))


def test_rtl_table_fails_on_garbled_output():
    with pytest.raises(match.MatchError, match="expected 0 to 7"):
        match.read_rtl("code 1x0 outputs 000000\nsegmentation fault")


# ------------------------------------------------------------------
# Transistor levels
# ------------------------------------------------------------------

def test_levels_are_taken_at_the_end_of_each_code(tmp_path):
    read = match.read_levels(write_record(tmp_path / "codes.txt"))
    assert read[4] == pytest.approx([1.8, 1.8, 0, 0, 0, 0, 1.8])
    assert read[7] == pytest.approx([1.8, 0, 0, 0, 1.8, 1.8, 0])


def test_levels_fail_on_missing_short_and_wrong_columns(tmp_path):
    with pytest.raises(match.MatchError, match="cannot read"):
        match.read_levels(tmp_path / "none.txt")
    with pytest.raises(match.MatchError, match="ends at"):
        match.read_levels(write_record(tmp_path / "short.txt", stop=30e-9))
    swapped = ["time", "v(vdd)", "v(d1)", "v(d0)", "v(d2)", "v(d3)", "v(ri)", "v(rq)"]
    with pytest.raises(match.MatchError, match="columns"):
        match.read_levels(write_record(tmp_path / "swapped.txt", header=swapped))


# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------

def test_matching_decoder_has_no_mismatch():
    assert match.mismatches(rtl_table(), levels())[0] == 0


def test_a_wrong_bit_counts_in_either_direction():
    stuck_high = {**TABLE, 6: "001101"}
    stuck_low = {**TABLE, 7: "000100"}
    assert match.mismatches(rtl_table(), levels(stuck_high))[0] == 1
    assert match.mismatches(rtl_table(), levels(stuck_low))[0] == 1
    assert match.mismatches(rtl_table(stuck_high), levels())[0] == 1


def test_an_output_between_the_rails_is_a_mismatch():
    weak = levels()
    weak[4][1] = 1.5   # d0 high but only 83 % of VDD
    weak[0][6] = 0.3   # rq low but 17 % of VDD
    count, lines = match.mismatches(rtl_table(), weak)
    assert count == 2
    assert any("d0 at 1.500 V" in line for line in lines)
