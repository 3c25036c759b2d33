"""The cover bench's trim, made once for each process corner (mirto.bench_cover.trimmed_once)."""
import io

import pytest

from mirto import bench_cover, trim, vco


@pytest.fixture
def files(tmp_path):
    header = tmp_path / "header_trim.spice"
    header.write_text("* tt\n.lib models.lib mos_tt\n.temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {c} a b\n.ends\n" for c in bench_cover.ANALOG_TOP))
    return header, netlist


def fake_trim(calls, code=9, points=1234):
    def trimmed(header, netlist, band, folder, log):
        calls.append(band)
        return trim.TrimResult(code, 4.88e9, 1.0, 2.0, 1e6, [(4, 4.9e9), (12, 4.8e9)]), points
    return trimmed


def test_second_run_reads_the_first(files, tmp_path, monkeypatch):
    header, netlist = files
    calls = []
    monkeypatch.setattr(bench_cover, "trimmed", fake_trim(calls))
    cache = tmp_path / "cache"
    first = bench_cover.trimmed_once(str(header), str(netlist), 1, tmp_path / "run1", io.StringIO(), cache)
    log = io.StringIO()
    second = bench_cover.trimmed_once(str(header), str(netlist), 1, tmp_path / "run2", log, cache)
    assert first == (9, 1234)
    assert second == (9, 0)           # its points are counted in the run that made it
    assert calls == [1]
    assert "run1" in log.getvalue()


def test_other_band_netlist_or_header_trims_again(files, tmp_path, monkeypatch):
    header, netlist = files
    calls = []
    monkeypatch.setattr(bench_cover, "trimmed", fake_trim(calls))
    cache = tmp_path / "cache"
    bench_cover.trimmed_once(str(header), str(netlist), 1, tmp_path / "r", io.StringIO(), cache)
    bench_cover.trimmed_once(str(header), str(netlist), 0, tmp_path / "r", io.StringIO(), cache)
    netlist.write_text("".join(f".subckt {c} a b c\n.ends\n" for c in bench_cover.ANALOG_TOP))
    bench_cover.trimmed_once(str(header), str(netlist), 1, tmp_path / "r", io.StringIO(), cache)
    header.write_text("* ss\n.lib models.lib mos_ss\n.temp 27\n.param vdd=1.2\n")
    bench_cover.trimmed_once(str(header), str(netlist), 1, tmp_path / "r", io.StringIO(), cache)
    assert calls == [1, 0, 1, 1]


@pytest.mark.parametrize("text", ["", "{\"code\": 3}", "{\"code\": 22, \"folder\": \"x\"}", "not json"])
def test_garbled_result_fails(files, tmp_path, monkeypatch, text):
    header, netlist = files
    monkeypatch.setattr(bench_cover, "trimmed", fake_trim([]))
    cache = tmp_path / "cache"
    cache.mkdir()
    key = bench_cover.trim_key(str(header), str(netlist), 1)
    (cache / f"{key}.json").write_text(text)
    with pytest.raises(vco.RunError):
        bench_cover.trimmed_once(str(header), str(netlist), 1, tmp_path / "r", io.StringIO(), cache)


def test_failed_trim_keeps_nothing(files, tmp_path, monkeypatch):
    header, netlist = files

    def failing(*args):
        raise trim.TrimError("code 4: no run")
    monkeypatch.setattr(bench_cover, "trimmed", failing)
    cache = tmp_path / "cache"
    with pytest.raises(trim.TrimError):
        bench_cover.trimmed_once(str(header), str(netlist), 1, tmp_path / "r", io.StringIO(), cache)
    assert not list(cache.glob("*.json"))


def test_key_reads_the_analog_cells_alone(files, tmp_path):
    header, netlist = files
    analog = "".join(f".subckt {c} a b\nx1 a b sg13g2_buf_2\n.ends\n" for c in bench_cover.ANALOG_TOP)
    buf = ".subckt sg13g2_buf_2 A X\nm1 A X 0 0 nmos w=1u\n.ends\n"
    netlist.write_text(analog + buf)
    key = bench_cover.trim_key(str(header), str(netlist), 1)
    # the POR and the logic's cells besides: the same key
    netlist.write_text(analog + ".subckt mirto_por a b\n.ends\n" + buf + ".subckt sg13g2_and3_1 A B\n.ends\n")
    assert bench_cover.trim_key(str(header), str(netlist), 1) == key
    # a cell that the analog top uses, changed: another key
    netlist.write_text(analog + buf.replace("w=1u", "w=2u"))
    assert bench_cover.trim_key(str(header), str(netlist), 1) != key
    netlist.write_text(analog.replace(".subckt mirto_drv", ".subckt mirto_drvx"))
    with pytest.raises(vco.RunError, match="mirto_drv"):
        bench_cover.trim_key(str(header), str(netlist), 1)


def test_key_ignores_the_headers_comment_lines(files):
    header, netlist = files
    header.write_text("* tt temp=-20 vdd=1.08\n.temp 27\n.param vdd=1.2\n")
    key = bench_cover.trim_key(str(header), str(netlist), 1)
    header.write_text("* tt temp=85 vdd=1.32\n.temp 27\n.param vdd=1.2\n")
    assert bench_cover.trim_key(str(header), str(netlist), 1) == key
    header.write_text("* tt temp=85 vdd=1.32\n.temp 27\n.param vdd=1.3\n")
    assert bench_cover.trim_key(str(header), str(netlist), 1) != key
