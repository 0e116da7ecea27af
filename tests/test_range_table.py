"""Range table tests"""

import shutil
import subprocess

import pytest

from kerfrac import range_table


def test_reads_every_band_and_n():
    table = range_table.read()
    print("bands read:", len(table))
    assert sorted(table) == list(range(16))
    assert all(sorted(row) == list(range(8, 17)) for row in table.values())
    assert all(value in (0, 1, 2, 3) for row in table.values() for value in row.values())


def test_known_entries():
    # One band serves the bottom of the range at ss and the top at ff
    assert range_table.range_bits(10, 8) == 0
    assert range_table.range_bits(10, 15) == 1
    assert range_table.range_bits(0, 8) == 3
    assert range_table.range_bits(15, 16) == 0


def test_n_outside_range_takes_the_nearest_column():
    table = range_table.read()
    assert range_table.range_bits(0, 3, table) == table[0][8]
    assert range_table.range_bits(10, 31, table) == table[10][16]


def test_rejects_bad_arguments():
    with pytest.raises(ValueError):
        range_table.range_bits(16, 8)
    with pytest.raises(ValueError):
        range_table.range_bits(3, 32)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        range_table.read(tmp_path / "range_table.sv")


def test_garbled_tables_fail(tmp_path):
    text = range_table.SOURCE.read_text()
    cases = {
        "row dropped": text.replace("4'd7:  row", "// 4'd7:  row"),
        "entry dropped": text.replace("4'd3:  row = {2'd1, ", "4'd3:  row = {"),
        "bad entry": text.replace("4'd5:  row = {2'd1", "4'd5:  row = {2'd4"),
        "wider entry": text.replace("4'd5:  row = {2'd1", "4'd5:  row = {3'd1"),
        "band repeated": text.replace("4'd6:  row", "4'd5:  row"),
        "no module": text.replace("module range_table", "module something_else"),
        "truncated": text[: len(text) // 2],
    }
    for name, garbled in cases.items():
        print("garbled:", name)
        path = tmp_path / f"{name.replace(' ', '_')}.sv"
        path.write_text(garbled)
        with pytest.raises(ValueError):
            range_table.read(path)


def test_logic_agrees_with_the_reader(tmp_path):
    # Run the module itself over every band and N, and compare each output with the reader.
    assert shutil.which("iverilog"), "iverilog is needed to check the table"
    bench = tmp_path / "tb.sv"
    bench.write_text("""`timescale 1ns/1ps
module tb;
    logic [3:0] band;
    logic [4:0] n;
    logic [1:0] range_bits;
    range_table dut (.band(band), .n(n), .range_bits(range_bits));
    initial begin
        for (int b = 0; b < 16; b++)
            for (int k = 0; k < 32; k++) begin
                band = b[3:0];
                n = k[4:0];
                #1 $display("%0d %0d %0d", b, k, range_bits);
            end
        $finish;
    end
endmodule
""")
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(bench), str(range_table.SOURCE)], check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    table = range_table.read()
    rows = [line.split() for line in output.splitlines() if line and line[0].isdigit()]
    print("logic outputs compared:", len(rows))
    assert len(rows) == 16 * 32
    for band, n, bits in rows:
        assert int(bits) == range_table.range_bits(int(band), int(n), table), (band, n)


def test_band_listed_twice_fails(tmp_path):
    # every band present, and band 5 once more with other entries
    text = range_table.SOURCE.read_text()
    row = "4'd5:  row = {2'd1, 2'd1, 2'd1, 2'd1, 2'd1, 2'd2, 2'd2, 2'd3, 2'd3};"
    assert row in text
    path = tmp_path / "twice.sv"
    path.write_text(text.replace(row, row + "\n            4'd5:  row = {2'd0, 2'd0, 2'd0, 2'd0, 2'd0, 2'd0, 2'd0, 2'd0, 2'd0};"))
    with pytest.raises(ValueError, match="repeated"):
        range_table.read(path)
