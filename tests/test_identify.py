import numpy as np
import pytest

from kemdelta import decks, identify, model, modelbench

PERIOD = 20e-9


# delay law from a synthetic delay-law record

def write_law_record(path, delays, levels, vdd=1.8, settle=4, extras=(0.0, 40e-12)):
    """Clock edges every period from 11 ns, y alternating in sign, DAC currents ramping after each edge.

    DAC k is later than the delay by extras[k].
    """
    names = [f"dac{k + 1}" for k in range(len(extras))]
    signs = [(-1) ** (k + 1) for k in range(settle + len(levels))]
    inputs = [0.01 * s for s in signs[:settle]] + [s * level for s, level in zip(signs[settle:], levels)]
    edges = 11e-9 + PERIOD * np.arange(len(inputs))
    time = np.arange(0, edges[-1] + 12e-9, 10e-12)
    clock = np.where((time >= 11e-9) & (((time - 11e-9) % PERIOD) < PERIOD / 2), vdd, 0.0)
    ydrive = np.full_like(time, inputs[0])
    dacs = {name: np.full_like(time, -25e-6 * np.sign(inputs[0])) for name in names}
    for k, edge in enumerate(edges):
        ydrive[time >= edge - 5e-9] = inputs[k]
        for name, extra in zip(names, extras):
            # a 40 ps ramp centred on the edge's time, so its half-way point falls exactly there
            step_time = edge + delays(k, inputs[k]) + extra
            share = np.clip((time - step_time) / 40e-12 + 0.5, 0.0, 1.0)
            later = time >= edge
            new = 25e-6 * np.sign(inputs[k])
            dacs[name][later] = -new + 2 * new * share[later]
    with open(path, "w") as out:
        out.write(" ".join(["", "time", "clk", "ydrive"] + names) + "\n")
        for row in zip(time, clock, ydrive, *(dacs[name] for name in names)):
            out.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return inputs


def test_delay_law_reads_each_direction(tmp_path):
    levels = []
    for level in (1e-4, 1e-3, 1e-2, 1e-1):
        levels += [level] * 4

    def delays(k, value):
        # falling edges 50 ps later than rising ones, and 30 ps more per decade below 100 mV
        base = 0.8e-9 + 30e-12 * np.log10(0.1 / abs(value))
        return base + (50e-12 if value < 0 else 0.0)

    path = tmp_path / "delay_law.txt"
    write_law_record(path, delays, levels)
    dac1, dac2 = identify.delay_law(path, 1.8, 0.0, 0.0, PERIOD)
    assert dac1.rising.levels == pytest.approx((1e-4, 1e-3, 1e-2, 1e-1))
    assert np.array(dac1.rising.delays) * PERIOD == pytest.approx([0.89e-9, 0.86e-9, 0.83e-9, 0.80e-9], abs=6e-12)
    assert np.array(dac1.falling.delays) * PERIOD == pytest.approx([0.94e-9, 0.91e-9, 0.88e-9, 0.85e-9], abs=6e-12)
    assert (np.array(dac2.rising.delays) - np.array(dac1.rising.delays)) * PERIOD == pytest.approx([40e-12] * 4, abs=6e-12)


def test_delay_law_reads_three_dacs(tmp_path):
    levels = [1e-3] * 4 + [1e-2] * 4
    path = tmp_path / "delay_law.txt"
    write_law_record(path, lambda k, value: 1.25e-9, levels, extras=(130e-12, 10e-12, 0.0))
    laws = identify.delay_law(path, 1.8, 0.0, 0.0, PERIOD, names=("dac1", "dac2", "dac3"))
    assert len(laws) == 3
    for law, delay in zip(laws, (1.38e-9, 1.26e-9, 1.25e-9)):
        assert np.array(law.rising.delays) * PERIOD == pytest.approx([delay] * 2, abs=6e-12)
        assert np.array(law.falling.delays) * PERIOD == pytest.approx([delay] * 2, abs=6e-12)
    with pytest.raises(ValueError):
        identify.delay_law(path, 1.8, 0.0, 0.0, PERIOD, names=("dac1", "dac2", "dac4"))


def test_delay_law_refuses_a_missing_edge(tmp_path):
    levels = [1e-3] * 4 + [1e-2] * 4
    path = tmp_path / "delay_law.txt"
    write_law_record(path, lambda k, value: 50e-9 if k == 6 else 0.8e-9, levels)
    with pytest.raises(ValueError, match="no edge"):
        identify.delay_law(path, 1.8, 0.0, 0.0, PERIOD)


def test_delay_law_refuses_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        identify.delay_law(tmp_path / "none.txt", 1.8, 0.0, 0.0, PERIOD)


# loop filter fit on responses of a known filter

def write_filter_runs(folder, filter_):
    frequency = np.logspace(3, np.log10(3e9), 131)
    responses = filter_.response(2j * np.pi * frequency * PERIOD)
    for name, response in zip(("in", "d1", "d2"), responses):
        with open(folder / f"response_{name}.txt", "w") as out:
            out.write(" frequency re im\n")
            for f, value in zip(frequency, response):
                out.write(f" {f:.10e} {value.real:.10e} {value.imag:.10e}\n")
    time = np.arange(0, 220e-9, 20e-12)
    elapsed = (time - identify.PULSE_START) / PERIOD
    runs = {"none": np.zeros_like(time)}
    for name, column in (("d1", 1), ("d2", 2)):
        runs[name] = identify.PULSE_VOLTS * identify.pulse_response(filter_, column, elapsed)
    for name, y in runs.items():
        with open(folder / f"pulse_{name}.txt", "w") as out:
            out.write(" time y\n")
            for t, value in zip(time, y):
                out.write(f" {t:.10e} {value:.10e}\n")


def test_fit_recovers_a_known_filter(tmp_path):
    known = model.LoopFilter(b_in=0.097, b1=0.099, b2=0.15, leak1=2e-4, leak2=9e-4, z=0.065, lag1=150.0, lag2=35.0)
    write_filter_runs(tmp_path, known)
    fit = identify.loop_filter(tmp_path, PERIOD)
    found = fit.filter
    for name in ("b1", "b2", "z", "leak1", "leak2", "lag2"):
        assert getattr(found, name) == pytest.approx(getattr(known, name), rel=0.02), name
    assert found.b_in == pytest.approx(0.097, rel=1e-3)
    assert fit.pulse_error < 1e-3


def test_fit_refuses_a_garbled_response(tmp_path):
    known = model.LoopFilter(b_in=0.1, b1=0.1, b2=0.15, leak1=2e-4, leak2=9e-4, z=0.065, lag1=150.0, lag2=35.0)
    write_filter_runs(tmp_path, known)
    path = tmp_path / "response_d2.txt"
    path.write_text(path.read_text().replace("e-0", "x-0", 1))
    with pytest.raises(ValueError):
        identify.loop_filter(tmp_path, PERIOD)


# third-order loop filter fit

def write_filter_runs3(folder, filter_, points=50):
    frequency = np.logspace(3, np.log10(3e9), int(round(points * np.log10(3e6))) + 1)
    responses = filter_.response(2j * np.pi * frequency * PERIOD)
    for name, response in zip(("in", "d1", "d2", "d3"), responses):
        with open(folder / f"response_{name}.txt", "w") as out:
            out.write(" frequency re im\n")
            for f, value in zip(frequency, response):
                out.write(f" {f:.10e} {value.real:.10e} {value.imag:.10e}\n")
    time = np.arange(0, 220e-9, 20e-12)
    elapsed = (time - identify.PULSE_START) / PERIOD
    runs = {"none": np.zeros_like(time)}
    for name, column in (("d1", 1), ("d2", 2), ("d3", 3)):
        runs[name] = identify.PULSE_VOLTS * identify.pulse_response(filter_, column, elapsed)
    for name, y in runs.items():
        with open(folder / f"pulse_{name}.txt", "w") as out:
            out.write(" time y\n")
            for t, value in zip(time, y):
                out.write(f" {t:.10e} {value:.10e}\n")


DESIGN3 = model.ideal_filter3(1.681 / 20)
KNOWN3 = model.LoopFilter3(b_in=0.104, b1=0.1475, b2=0.228, b3=0.254, c21=DESIGN3.c21, c32=DESIGN3.c32, r=0.00574,
                           z=0.1004, leak1=2.1e-4, leak2=8.1e-4, leak3=4.3e-4, lag1=140.0, lag2=79.0, lag3=44.0)


def test_third_order_fit_recovers_a_known_filter(tmp_path):
    write_filter_runs3(tmp_path, KNOWN3)
    fit = identify.loop_filter3(tmp_path, DESIGN3, PERIOD)
    found = fit.filter
    for name in ("b1", "b2", "b3", "r", "z", "leak1", "leak2", "leak3", "lag2", "lag3"):
        assert getattr(found, name) == pytest.approx(getattr(KNOWN3, name), rel=0.02), name
    assert (found.c21, found.c32) == (0.288, 0.3043)
    assert found.b_in == pytest.approx(0.104, rel=1e-3)
    assert fit.pulse_error < 2e-3


def test_third_order_fit_refuses_a_filter_it_cannot_be(tmp_path):
    # the DAC2 and DAC3 pulses swapped, as if their wires were crossed
    write_filter_runs3(tmp_path, KNOWN3)
    second, third = (tmp_path / "pulse_d2.txt").read_text(), (tmp_path / "pulse_d3.txt").read_text()
    (tmp_path / "pulse_d2.txt").write_text(third)
    (tmp_path / "pulse_d3.txt").write_text(second)
    with pytest.raises(ValueError, match="misses the transistor pulses"):
        identify.loop_filter3(tmp_path, DESIGN3, PERIOD)


def test_third_order_fit_refuses_a_missing_run(tmp_path):
    write_filter_runs3(tmp_path, KNOWN3)
    (tmp_path / "response_d3.txt").unlink()
    with pytest.raises(ValueError):
        identify.loop_filter3(tmp_path, DESIGN3, PERIOD)


# deck assembly

def test_assembly_drops_netlist_cells_and_repeats_the_corner(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "cells" / "ota.spice").write_text(".subckt ota a b\nr1 a b 1k\n.ends ota\n")
    (tmp_path / "cells" / "filter.spice").write_text(
        ".include ota.spice\n.subckt filter a b\nxo a b ota\n.ends filter\n")
    (tmp_path / "benches" / "deck.sp").write_text(
        "title line\n.include ../cells/filter.spice\n.param vdd=1.8\nx1 a b filter\n"
        "xff clk d 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text(".temp -40\n.param vdd=1.71\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota a b\nr1 a b 2k\n.ends ota\n")
    kit = tmp_path / "kit" / decks.STANDARD_CELLS
    kit.parent.mkdir(parents=True)
    kit.write_text(".subckt other a\n.ends\n.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q\nm1 Q D VGND VNB n\n.ends\n")

    text = decks.assemble(tmp_path / "benches" / "deck.sp", header, netlist, tmp_path / "kit")
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert "r1 a b 1k" not in lines and "r1 a b 2k" in lines
    assert ".subckt filter a b" in lines
    assert "m1 Q D VGND VNB n" in lines and ".subckt other a" not in lines
    assert lines[-2:] == [".param vdd=1.71", ".end"]
    assert lines.count(".end") == 1


def test_run_refuses_without_the_corner(tmp_path):
    with pytest.raises(decks.SimulationFailed):
        decks.run(tmp_path / "deck.sp", tmp_path, environ={"PDK_ROOT": "/none"})


def test_figures_take_the_last_value_of_each_name():
    found = decks.figures("a = 1\nnoise\nb = 2.5e-3\na = 3\nc = text\n")
    assert found == {"a": 3.0, "b": 2.5e-3}


def test_model_bench_refuses_without_its_folder(capsys):
    assert modelbench.main(["rows"], environ={}) == 1
    assert modelbench.main(["nothing"], environ={}) == 2
