"""Noise breakdown and integrated output noise."""

import math
import shutil

import pytest
from conftest import CASES, run_post

from botbuf import noise, wave

FLAT = 4e-9
CORNER_UV = 1e6 * FLAT * math.sqrt(1e5 * math.log(100) + 1e8 - 1e5 + 0.9e8)
KNOWN = {"mirror_nv": 12, "pair_nv": 9, "divider_nv": 8, "trim_nv": 6, "other_nv": 2}


def run_folder(folder, table="noise_flat.txt", parts="noise_parts.raw"):
    """A run folder as the noise bench leaves it, from the named cases."""
    copies = {table: "noise.txt", parts: "noise_parts.raw", "noise_cells.spice": "cells.spice", "noise_run.sp": "run.sp"}
    for case, name in copies.items():
        if case:
            shutil.copy(CASES / case, folder / name)
    return folder / "noise.txt"


def netlist():
    return noise.Netlist([CASES / "noise_cells.spice", CASES / "noise_run.sp"])


def test_flat_density_integrates_over_the_band():
    table = noise.read_spectrum(CASES / "noise_flat.txt")
    assert noise.integrated(table["frequency"], table["output"]) == pytest.approx(FLAT * math.sqrt(1e9 - 1e3), rel=1e-9)


def test_power_laws_integrate_exactly():
    # Power as 1/f up to 100 kHz, flat to 100 MHz, as 1/f^2 above
    table = noise.read_spectrum(CASES / "noise_corner.txt")
    expected = CORNER_UV * 1e-6
    assert noise.integrated(table["frequency"], table["output"]) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("case", ["noise_short.txt", "noise_off_grid.txt"])
def test_sweep_without_its_band_or_spot_is_refused(case):
    with pytest.raises(wave.WaveError):
        noise.read_spectrum(CASES / case)


@pytest.mark.parametrize("name, part", [
    ("onoise.m.xdut.xamp.xota.x0.msky130_fd_pr__nfet_01v8_lvt", "mirror"),
    ("onoise.m.xdut.xamp.xota.x1.msky130_fd_pr__nfet_01v8_lvt", "mirror"),
    ("onoise.m.xdut.xamp.xota.x2.msky130_fd_pr__pfet_01v8_lvt", "pair"),
    ("onoise.m.xdut.xamp.xota.x3.msky130_fd_pr__pfet_01v8_lvt", "pair"),
    ("onoise.m.xdut.xamp.xota.x4.msky130_fd_pr__pfet_01v8_lvt", "other"),
    ("onoise.m.xdut.xamp.xota.x5.msky130_fd_pr__pfet_01v8_lvt", "other"),
    ("onoise.m.xdut.xamp.xbias.x0.msky130_fd_pr__nfet_01v8", "other"),
    ("onoise_r.xdut.xfb.xrb1.rhead", "divider"),
    ("onoise_r.xdut.xamp.xtrim.xr1.rbody", "trim"),
    ("onoise.m.xdut.xamp.xtrim.xn1.msky130_fd_pr__nfet_01v8", "trim"),
    ("onoise_rmode0", "other"),
])
def test_devices_are_known_by_cell_and_nets(name, part):
    assert noise.part(netlist(), name) == part


def test_schematic_names_are_known_too(tmp_path):
    (tmp_path / "cells.spice").write_text(
        ".subckt botbuf_ota vdd vss vbp inp inn o1 out\n"
        "xm1 d1 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=4 $ pair\n"
        "xm4 o1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=4 nf=8\n"
        ".ends botbuf_ota\n")
    (tmp_path / "run.sp").write_text("xdut vdd 0 vbp inp inn o1 out botbuf_ota\n")
    schematic = noise.Netlist([tmp_path / "cells.spice", tmp_path / "run.sp"])
    assert noise.part(schematic, "onoise.m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt") == "pair"
    assert noise.part(schematic, "onoise.m.xdut.xm4.msky130_fd_pr__nfet_01v8_lvt") == "mirror"


@pytest.mark.parametrize("instance, part", [
    ("x0.msky130_fd_pr__pfet_01v8_lvt", "pair"),
    ("x1.msky130_fd_pr__pfet_01v8_lvt", "pair"),
    ("x2.msky130_fd_pr__pfet_01v8_lvt", "pair"),
    ("x3.msky130_fd_pr__nfet_01v8_lvt", "mirror"),
    ("x11.msky130_fd_pr__nfet_01v8_lvt", "mirror"),
    ("x4.msky130_fd_pr__pfet_01v8_lvt", "other"),
    ("x5.msky130_fd_pr__pfet_01v8", "trim"),
    ("x6.rbody", "trim"),
    ("x7.rbody", "trim"),
    ("x8.rhead", "trim"),
    ("x9.rbody", "other"),
    ("x10.msky130_fd_pr__pfet_01v8_lvt", "other"),
])
def test_flat_amplifier_devices_are_known_by_their_nets(tmp_path, instance, part):
    (tmp_path / "run.sp").write_text(
        ".subckt botbuf vdd vss inp out pd pd_n\n"
        "xamp vdd vss inp inn tap out pd pd_n botbuf_amp\n"
        "xfb out inn tap vss botbuf_fb\n"
        ".ends botbuf\n"
        "xdut vdd 0 inp out pd pd_n botbuf\n")
    flat = noise.Netlist([CASES / "noise_amp_flat.spice", CASES / "noise_cells.spice", tmp_path / "run.sp"])
    prefix = "onoise_r" if ".rb" in instance or ".rh" in instance else "onoise.m"
    assert noise.part(flat, f"{prefix}.xdut.xamp.{instance}") == part


def test_components_are_left_out():
    whole = noise.whole_noise(noise.read_raw(CASES / "noise_parts.raw"))
    assert len(whole) == 16
    assert not any(name.endswith((".1overf", ".id", "_thermal", "_1overf")) for name in whole)


def test_known_parts(tmp_path):
    result = noise.figures(run_folder(tmp_path))
    assert result["en_nv"] == pytest.approx(math.sqrt(329), rel=1e-9)
    for name, value in KNOWN.items():
        assert result[name] == pytest.approx(value, rel=1e-6)


def test_swapped_parts_follow_their_devices(tmp_path):
    result = noise.figures(run_folder(tmp_path, parts="noise_parts_swapped.raw"))
    assert result["mirror_nv"] == pytest.approx(9, rel=1e-6)
    assert result["pair_nv"] == pytest.approx(12, rel=1e-6)
    assert result["divider_nv"] == pytest.approx(6, rel=1e-6)
    assert result["trim_nv"] == pytest.approx(8, rel=1e-6)


def test_parts_add_up_to_the_total(tmp_path):
    result = noise.figures(run_folder(tmp_path, table="noise_corner.txt"))
    parts = sum(result[name] ** 2 for name in KNOWN)
    assert parts == pytest.approx(result["en_nv"] ** 2, rel=1e-9)
    assert result["out_uv"] == pytest.approx(CORNER_UV, rel=1e-9)


@pytest.mark.parametrize("parts, message", [
    ("noise_parts_no_mirror.raw", "no device of the mirror"),
    ("noise_parts_silent.raw", "silent"),
    ("noise_parts_unbalanced.raw", "adds up to"),
    ("noise_parts_truncated.raw", "not one complete point"),
    ("noise_parts_off_spot.raw", "not 100000 Hz"),
    (None, "cannot read"),
])
def test_bad_device_noise_is_refused(tmp_path, parts, message):
    with pytest.raises(wave.WaveError, match=message):
        noise.figures(run_folder(tmp_path, parts=parts))


def test_missing_netlist_is_refused(tmp_path):
    path = run_folder(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(wave.WaveError, match="cannot read"):
        noise.figures(path)


@pytest.mark.parametrize("text", [
    "",
    "frequency input output\n1e3 2e-9 4e-9\n",
    "frequency input\n1e3 2e-9\n1e5 2e-9\n1e9 2e-9\n",
    "frequency input output\n1e3 2e-9 4e-9\n1e5 2e-9 garbage\n1e9 2e-9 4e-9\n",
    "frequency input output\n1e3 2e-9 4e-9\n1e5 2e-9 0\n1e9 2e-9 4e-9\n",
])
def test_bad_tables_are_refused(tmp_path, text):
    (tmp_path / "noise.txt").write_text(text)
    with pytest.raises(wave.WaveError):
        noise.read_spectrum(tmp_path / "noise.txt")


def test_garbled_raw_is_refused(tmp_path):
    (tmp_path / "noise_parts.raw").write_text("Title: noise\nNo. Variables: 2\nVariables:\n")
    with pytest.raises(wave.WaveError, match="not an ASCII raw file"):
        noise.read_raw(tmp_path / "noise_parts.raw")


def test_post_prints_every_figure(tmp_path):
    run_folder(tmp_path)
    result = run_post("botbuf.noise", tmp_path)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert f"en_nv = {math.sqrt(329):.4f}" in lines
    for name, value in KNOWN.items():
        assert f"{name} = {value:.4f}" in lines
    assert f"out_uv = {1e6 * FLAT * math.sqrt(1e9 - 1e3):.4f}" in lines


def test_post_fails_without_a_part(tmp_path):
    run_folder(tmp_path, parts="noise_parts_no_mirror.raw")
    result = run_post("botbuf.noise", tmp_path)
    assert result.returncode != 0
    assert any(line.startswith("Error:") for line in result.stdout.splitlines())
    assert " = " not in result.stdout
