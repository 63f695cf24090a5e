"""Noise run reader tests"""

import numpy as np
import pytest

from kasro import noise

CASES = __import__("pathlib").Path(__file__).parent / "cases" / "noise"


def test_ring_structure_finds_stages_and_lines():
    print("stage outputs in ring order and both bias lines")
    outputs, lines = noise.ring_structure((CASES / "ring_netlist.sp").read_text())
    assert outputs == ["n1", "n2", "n3"]
    assert lines == ["ibr", "nb"]


def test_even_ring_fails():
    print("a ring of two stages must fail")
    text = (CASES / "ring_netlist.sp").read_text().replace("Xst3 n2 n3", "* Xst3 n2 n3")
    with pytest.raises(noise.NoiseRunError):
        noise.ring_structure(text)


def test_point_record_splits_white_and_flicker():
    print("a one-point .noise record gives each device's white density and 1/f coefficient")
    found = noise.read_contributions(CASES / "point.dat")
    white, flicker = found["n.xring.xst1.npst"]
    assert white == pytest.approx(1.5e-22)
    assert flicker == pytest.approx(5e-23 * 1e6)
    assert found["r.xbias.rf"] == pytest.approx((1e-22, 0.0))


@pytest.mark.parametrize("damage", ["missing", "garbled", "short", "no_devices"])
def test_bad_point_record_fails(damage, tmp_path):
    print(f"a one-point record that is {damage} must fail")
    text = (CASES / "point.dat").read_text()
    path = tmp_path / "point.dat"
    if damage == "garbled":
        text = text.replace("2.0000000000e-22", "2.0000000000e-2x")
    elif damage == "short":
        text = text.split("\n")[0] + "\n 1.0e6 3.0e-22\n"
    elif damage == "no_devices":
        text = " frequency onoise_spectrum\n 1.0e6 3.0e-22\n"
    if damage != "missing":
        path.write_text(text)
    with pytest.raises(noise.NoiseRunError):
        noise.read_contributions(path)


def test_sweep_record_and_its_damage(tmp_path):
    print("a swept record gives each device's spectra, and a garbled one fails")
    frequency, found = noise.read_spectra(CASES / "sweep.dat")
    assert frequency == pytest.approx([1e3, 1e6, 1e9])
    total, flicker = found["n.xring.ndio"]
    assert total[1] == pytest.approx(1e4)
    assert flicker[0] == pytest.approx(3.9e5)
    path = tmp_path / "sweep.dat"
    path.write_text((CASES / "sweep.dat").read_text().replace("9.6000000000e+03  9.6", "nine  9.6"))
    with pytest.raises(noise.NoiseRunError):
        noise.read_spectra(path)


def test_kicks_step_through_the_cycle():
    print("kicks step through the cycle, one every few cycles")
    period = 125e-12
    edges = 1e-9 + period * np.arange(200)
    times = noise.kick_times(edges, period, 2e-9, kicks=4, spacing=5)
    first = edges[edges >= 2e-9][0]
    assert times == pytest.approx(first + period * np.array([0.125, 5.375, 10.625, 15.875]))
    with pytest.raises(noise.NoiseRunError):
        noise.kick_times(edges[:20], period, 2e-9, kicks=4, spacing=5)


def test_roles():
    print("stage devices are listed by role")
    assert noise.role("n.xring.xst2.nnst") == "stage NMOS starvers"
    assert noise.role("n.xring.xst3.nsw4") == noise.BANK_ROLE
    assert noise.role("n.xring.ndio") == noise.OTHER_ROLE


def test_filter_sources():
    print("R3 puts 4kTR on vt below its pole, and R1 enters as its current over gm Kpd")
    from kasro import jitter, model
    params = model.LoopParams(kpd=0.2, pd_pole_hz=300e6, gm=200e-6, rout=float("inf"), r1=4e3, c1=40e-12, c2=1.0,
                              r3=10e3, c3=234e-15, kvco=2e9, n=32)
    frequency = np.array([1e4, 1e8])
    r1, r3 = noise.filter_sources(frequency, params, 27.0, 2e9)
    four_kt = 4 * jitter.BOLTZMANN * 300.15
    assert r3.kind == jitter.RING and r1.kind == jitter.REFERENCE
    assert r3.spectrum[0] == pytest.approx((2e9) ** 2 * four_kt * 10e3 / 1e4 ** 2, rel=1e-3)
    current = jitter.resistor_current_psd(4e3, 40e-12, frequency, 27.0)
    assert r1.spectrum == pytest.approx(current / (200e-6 * 0.2) ** 2)


def test_detector_sources_refer_to_the_reference():
    print("a noise current at vc is referred to the reference through gm Kpd")
    from kasro import model
    params = model.LoopParams(kpd=0.2, pd_pole_hz=300e6, gm=200e-6, rout=1e6, r1=4e3, c1=40e-12, c2=300e-15,
                              r3=10e3, c3=234e-15, kvco=2e9, n=32)
    grid_hz = np.array([1e3, 1e6, 1e9])
    found = noise.detector_sources(grid_hz, {"TIA": np.full(3, 1.6e-23)}, np.array([1e4, 1e7]), params)
    assert found[0].spectrum == pytest.approx(np.full(2, 1.6e-23 / (4e-5) ** 2))


def test_stage_nodes():
    print("every net inside each stage is named for the starting guesses")
    found = noise.stage_nodes((CASES / "ring_netlist.sp").read_text())
    assert found == ["xring.xst1.pt", "xring.xst2.pt", "xring.xst3.pt"]


def test_forcing_check():
    print("an operating point with megaamperes in a forcing source must fail, a sane one must pass")
    sane = "i(vforce0) = 8.7e-04\ni(vforce1) = -1.2e-03\n"
    noise.check_forcing(sane, 2, 0, 3e-3)
    with pytest.raises(noise.NoiseRunError):
        noise.check_forcing("i(vforce0) = 8.7e-04\ni(vforce1) = -7.1e+06\n", 2, 12, 3e-3)
    with pytest.raises(noise.NoiseRunError):
        noise.check_forcing("i(vforce0) = 8.7e-04\n", 2, 12, 3e-3)


def test_probe_ring_offsets_only_the_stage_gates():
    print("the probe copy routes each line into the stages through its own offset source")
    text = (CASES / "ring_netlist.sp").read_text()
    copy = noise.probe_ring(text, ["ibr", "nb"], {"nb": 5e-3})
    assert copy.startswith(".subckt ring_probe vt vtr en ibr")
    assert "Xst2 n1 n2 ibr_probe nb_probe band0" in copy
    assert "Ndio ibr ibr vdd vdd" in copy
    assert "Vprobe_nb nb_probe nb dc 5.000000e-03" in copy
    assert "Vprobe_ibr ibr_probe ibr dc 0.000000e+00" in copy
    with pytest.raises(noise.NoiseRunError):
        noise.probe_ring(text.replace(".subckt ring ", ".subckt rung "), ["nb"], {})


def test_device_labels():
    print("flattened names read as block and device")
    assert noise.device_label("r.xbias.rf") == "bias Rf"
    assert noise.device_label("n.xring.nndio") == "ring Nndio"
    assert noise.device_label("odd") == "odd"


def test_tuning_control_role():
    print("the repaired stage's tuning controls have a role of their own")
    assert noise.role("n.xring.xst1.nnct") == "stage NMOS tuning controls"


def test_track_source_integrates_on_its_capacitor():
    print("track's current integrates on its capacitor and moves the ring through its vtr gain")
    import math
    from kasro import jitter, model
    params = model.LoopParams(kpd=0.2, pd_pole_hz=300e6, gm=200e-6, rout=1e6, r1=4e3, c1=40e-12, c2=300e-15,
                              r3=10e3, c3=234e-15, kvco=2e9, n=32, kvtr=10e9, track_gm=400e-9, track_c=30e-12)
    frequency = np.array([1e4, 1e6])
    source = noise.track_source(np.array([1e3, 1e9]), np.full(2, 1e-26), frequency, params)
    expected = (10e9) ** 2 * 1e-26 / (2 * math.pi * frequency * 30e-12) ** 2 / frequency ** 2
    assert source.kind == jitter.RING
    assert source.spectrum == pytest.approx(expected, rel=1e-6)
