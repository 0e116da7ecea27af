"""Pump current table tests"""

import math
import shutil
import subprocess

import pytest

from kerfrac import icp_table


def test_logic_source_equals_the_python_copy():
    table = icp_table.read()
    print("bands read:", len(table))
    assert table == icp_table.TABLE


def test_python_copy_is_whole():
    assert sorted(icp_table.TABLE) == list(range(16))
    assert all(len(row) == 9 for row in icp_table.TABLE.values())
    assert all(0 <= code < 16 for row in icp_table.TABLE.values() for code in row)


def test_columns_run_from_n8():
    table = {band: list(range(9)) for band in range(16)}
    assert icp_table.icp(5, 8, table) == 0
    assert icp_table.icp(5, 9, table) == 1
    assert icp_table.icp(5, 16, table) == 8


def test_rows_are_read_from_n16_down(tmp_path):
    # The logic writes N = 16 leftmost, so the first entry read belongs to N = 16
    text = icp_table.SOURCE.read_text()
    path = tmp_path / "icp_table.sv"
    rows = "\n".join(f"            4'd{band}: row = {{4'd9, 4'd1, 4'd1, 4'd1, 4'd1, 4'd1, 4'd1, 4'd1, 4'd2}};"
                     for band in range(16))
    start = text.index("            4'd0:")
    end = text.index("            default:")
    path.write_text(text[:start] + rows + "\n" + text[end:])
    table = icp_table.read(path)
    assert icp_table.icp(3, 16, table) == 9
    assert icp_table.icp(3, 8, table) == 2


def test_n_outside_range_takes_the_nearest_column():
    table = {band: [band % 16] * 8 + [15 - band % 16] for band in range(16)}
    assert icp_table.icp(2, 3, table) == 2
    assert icp_table.icp(2, 31, table) == 13
    assert icp_table.icp(2, 16, table) == 13
    assert icp_table.icp(2, 15, table) == 2


def test_rejects_bad_arguments():
    for band, n in ((16, 8), (-1, 8), (3, 32), (3, -1), (2.0, 8), (3, 8.5), (True, 8), ("3", 8)):
        print("refused:", band, n)
        with pytest.raises(ValueError):
            icp_table.icp(band, n)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        icp_table.read(tmp_path / "icp_table.sv")


def test_garbled_tables_fail(tmp_path):
    text = icp_table.SOURCE.read_text()
    first = text[text.index("4'd3:"):].split("\n", 1)[0]
    cases = {
        "row dropped": text.replace("4'd7:  row", "// 4'd7:  row"),
        "entry dropped": text.replace(first, first.replace("{4'd", "{", 1).replace(", ", "", 1)),
        "bad entry": text.replace(first, first.replace("{4'd", "{2'd", 1)),
        "band repeated": text.replace("4'd6:  row", "4'd5:  row"),
        "no module": text.replace("module icp_table", "module something_else"),
        "truncated": text[: len(text) // 2],
    }
    for name, garbled in cases.items():
        print("garbled:", name)
        assert garbled != text
        path = tmp_path / f"{name.replace(' ', '_')}.sv"
        path.write_text(garbled)
        with pytest.raises(ValueError):
            icp_table.read(path)


def test_sixteen_codes_fail(tmp_path):
    text = icp_table.SOURCE.read_text()
    line = text[text.index("4'd9:"):].split("\n", 1)[0]
    entries = line[line.index("{") + 1:line.index("}")].split(", ")
    entries[4] = "4'd16"
    path = tmp_path / "sixteen.sv"
    path.write_text(text.replace(line, line[:line.index("{") + 1] + ", ".join(entries) + "};"))
    with pytest.raises(ValueError):
        icp_table.read(path)


def test_logic_agrees_with_the_python_copy(tmp_path):
    # Run the module itself over every band and N, and compare each output with the copy.
    assert shutil.which("iverilog"), "iverilog is needed to check the table"
    bench = tmp_path / "tb.sv"
    bench.write_text("""`timescale 1ns/1ps
module tb;
    logic [3:0] band;
    logic [4:0] n;
    logic [3:0] icp;
    icp_table dut (.band(band), .n(n), .icp(icp));
    initial begin
        for (int b = 0; b < 16; b++)
            for (int k = 0; k < 32; k++) begin
                band = b[3:0];
                n = k[4:0];
                #1 $display("%0d %0d %0d", b, k, icp);
            end
        $finish;
    end
endmodule
""")
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(bench), str(icp_table.SOURCE)], check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    rows = [line.split() for line in output.splitlines() if line and line[0].isdigit()]
    print("logic outputs compared:", len(rows))
    assert len(rows) == 16 * 32
    for band, n, code in rows:
        assert int(code) == icp_table.icp(int(band), int(n)), (band, n)


def test_column_is_the_integer_part():
    assert icp_table.column(8.0) == 8
    assert icp_table.column(8 + 8191 / 8192) == 8
    assert icp_table.column(9.0) == 9
    assert icp_table.column(16.0) == 16
    for bad in (7.99, 16.01, math.nan, math.inf, "twelve", None):
        print("refused ratio:", bad)
        with pytest.raises(ValueError):
            icp_table.column(bad)


def test_spread_is_the_farthest_log_distance():
    assert icp_table.spread([3.5e6]) == 0.0
    assert icp_table.spread([7e6, 3.5e6], 3.5e6) == pytest.approx(math.log(2))
    assert icp_table.spread([3.5e6, 1.75e6], 3.5e6) == pytest.approx(math.log(2))
    assert icp_table.spread([3e6, 4.5e6], 3.5e6) == pytest.approx(math.log(4.5 / 3.5))
    assert icp_table.spread([4.5e6, 3e6], 3.5e6) == pytest.approx(math.log(4.5 / 3.5))
    for bad in ([], [math.nan], [math.inf], [0.0], [-1e6], ["x"]):
        print("refused crossovers:", bad)
        with pytest.raises(ValueError):
            icp_table.spread(bad)


def test_nearest_code_takes_the_least_spread():
    # Crossover proportional to ICP + 1 over two operating points 20% apart
    points = (0.8e6, 0.96e6)
    crossovers = {code: [(code + 1) * f for f in points] for code in range(1, 8)}
    assert icp_table.nearest_code(crossovers) == 3
    assert icp_table.nearest_code({4: [3.5e6], 2: [2.6e6]}) == 4
    assert icp_table.nearest_code({2: [2.6e6], 4: [3.5e6]}) == 4
    assert icp_table.nearest_code({5: [3.0e6, 4.1e6], 4: [3.4e6, 4.9e6]}) == 5


def test_nearest_code_breaks_a_tie_to_the_lower_code():
    assert icp_table.nearest_code({6: [7e6], 2: [1.75e6]}) == 2
    assert icp_table.nearest_code({2: [1.75e6], 6: [7e6]}) == 2


def test_nearest_code_refuses_bad_input():
    for bad in ({}, {16: [3.5e6]}, {-1: [3.5e6]}, {2.0: [3.5e6]}, {3: []}, {3: [math.nan]}):
        print("refused:", bad)
        with pytest.raises(ValueError):
            icp_table.nearest_code(bad)


def test_fill_takes_the_nearest_used_cell():
    cells = {(4, 9): 3, (4, 12): 6, (9, 8): 5}
    table = icp_table.fill(cells)
    assert table[4] == [3, 3, 3, 6, 6, 6, 6, 6, 6]
    assert table[9] == [5] * 9
    assert table[0] == table[4]
    assert table[6] == table[4]
    assert table[7] == table[9]
    assert table[15] == table[9]

    # N = 10 lies one step below 11 and one above 9: the lower N wins
    table = icp_table.fill({(2, 9): 1, (2, 11): 7})
    assert table[2][2] == 1
    assert table[2][3] == 7


def test_fill_refuses_bad_cells():
    for bad in ({}, {(16, 9): 3}, {(3, 7): 3}, {(3, 17): 3}, {(3, 9): 16}):
        print("refused:", bad)
        with pytest.raises(ValueError):
            icp_table.fill(bad)
