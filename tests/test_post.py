import numpy as np
import pytest

from puctapline import post


def test_worst_magnitude_keeps_the_sign_in_both_orders():
    assert post.worst_magnitude([0.2, -0.7]) == -0.7
    assert post.worst_magnitude([-0.7, 0.2]) == -0.7
    assert post.worst_magnitude([0.9, -0.1]) == 0.9


def test_first_crossing_on_a_rising_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert post.first_crossing(time, np.array([0.0, 0.0, 1.0, 1.0]), 0.25) == pytest.approx(1.25)
    assert post.first_crossing(time, np.array([1.0, 0.0, 0.0, 0.0]), 0.5) == 0.0
    assert post.first_crossing(time, np.zeros(4), 0.5) is None


def test_ready_and_errors_against_the_final_value():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    block = {"time": time, "v(en)": np.array([0, 1, 1, 1, 1.0]), "v(ready)": np.array([0, 0, 0, 1, 1.0]),
             "a": np.array([0, 0.5, 0.9, 0.98, 1.0]), "b": np.array([0, -1.5, -1.1, -1.03, -1.0])}
    ready, errors = post.ready_and_errors(block, 0.5, ["a", "b"])
    assert ready == pytest.approx(2.0)
    assert errors == pytest.approx([6.0, 6.5])
    ready, errors = post.ready_and_errors(block, 0.5, ["a"], final=3.0)
    assert errors == pytest.approx([100 * abs(0.94 - 0.98) / 0.98])


def test_ready_that_never_rises_fails():
    time = np.array([0.0, 1.0, 2.0])
    block = {"time": time, "v(en)": np.array([0, 1, 1.0]), "v(ready)": np.zeros(3), "a": np.ones(3)}
    with pytest.raises(RuntimeError):
        post.ready_and_errors(block, 0.5, ["a"])


def test_ready_after_the_case_ended_fails():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    block = {"time": time, "v(en)": np.array([0, 1, 1, 1, 1.0]), "v(ready)": np.array([0, 0, 0, 0, 1.0]),
             "a": np.array([0, 0.5, 0.9, 0.98, 1.0])}
    with pytest.raises(RuntimeError, match="after the case ended"):
        post.ready_and_errors(block, 0.5, ["a"], final=3.0)
    ready, _ = post.ready_and_errors(block, 0.5, ["a"])
    assert ready == pytest.approx(3.0)


def test_transient_operating_point_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Transient op started\n")
    with pytest.raises(RuntimeError):
        post.check_start(log)
    log.write_text("Doing analysis at TEMP = 27\n")
    post.check_start(log)


def nets_block(vce_quad, vce_detector=1.0, trial=None):
    block = {} if trial is None else {"trial": np.array([trial, trial])}
    for k in range(4):
        for collector, emitter in post.HBT_NETS:
            block[f"v({collector.format(k=k)})"] = np.array([3.0, 3.0])
            block[f"v({emitter.format(k=k)})"] = np.array([2.0, 2.0])
    block["v(xdut.xg2.eb)"] = np.array([2.0, 3.0 - vce_quad])
    for collector, emitter in post.DETECTOR_NETS:
        block[f"v({collector})"] = np.array([2.0, 2.0])
        block[f"v({emitter})"] = np.array([1.5, 2.0 - vce_detector])
    return block


def test_largest_vce_finds_the_one_high_group():
    assert post.largest_vce(nets_block(1.45)) == pytest.approx(1.45)
    assert post.largest_vce(nets_block(1.45, 1.48), post.DETECTOR_NETS) == pytest.approx(1.48)


def printed_figures(tmp_path, monkeypatch, capsys, bench):
    """Run a bench's post in tmp_path and return the figures it printed."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    bench()
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines if " = " in line)}


def vce_figure(tmp_path, monkeypatch, capsys, blocks):
    write_blocks(tmp_path / "vce.dat", blocks)
    return printed_figures(tmp_path, monkeypatch, capsys, post.vce)["max_vce_v"]


@pytest.mark.parametrize("order", [1, -1])
def test_vce_takes_the_detector_or_the_taps_in_any_run(tmp_path, monkeypatch, capsys, order):
    trials = [1, 5, 0, 2][::order]
    blocks = [nets_block(1.2, 1.1, trial) for trial in trials]
    blocks[1] = nets_block(1.2, 1.49, trials[1])
    blocks[2] = nets_block(1.46, 1.1, trials[2])
    assert vce_figure(tmp_path, monkeypatch, capsys, blocks) == pytest.approx(1.49)


def test_vce_fails_without_the_supply_ramp(tmp_path, monkeypatch, capsys):
    blocks = [nets_block(1.2, 1.1, trial) for trial in (1, 5, 0)]
    with pytest.raises(ValueError, match="ramp"):
        vce_figure(tmp_path, monkeypatch, capsys, blocks)


def test_vce_fails_without_the_detector_nets(tmp_path, monkeypatch, capsys):
    blocks = [nets_block(1.2, 1.1, trial) for trial in (1, 5, 0, 2)]
    for block in blocks:
        del block["v(xdut.xbias.qe)"]
    with pytest.raises(KeyError):
        vce_figure(tmp_path, monkeypatch, capsys, blocks)


def write_blocks(path, blocks):
    lines = []
    for block in blocks:
        names = []
        for name, values in block.items():
            names += [name, name] if np.iscomplexobj(values) else [name]
        lines.append(" ".join(names))
        rows = len(next(iter(block.values())))
        for row in range(rows):
            fields = []
            for values in block.values():
                value = values[row]
                fields += [f"{value.real:.12e}", f"{value.imag:.12e}"] if np.iscomplexobj(values) else [f"{value:.12e}"]
            lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")


def echo(freq, size, spacing):
    """A transfer with one echo, 1 + size exp(-j w spacing)."""
    return 1 + size * np.exp(-2j * np.pi * freq * spacing)


def echo_ripple(size, spacing):
    """Peak-to-peak group delay of echo(), where the band holds both of its extremes."""
    return 2 * spacing * size / (1 - size**2)


def tap_points(echoes=None):
    """Tap bench points with known delays; echoes maps (tap, code) to an echo's size on that transfer."""
    echoes = echoes or {}
    freq = np.linspace(0.5e9, 8e9, 301)
    wide = np.geomspace(0.1e9, 40e9, 27)
    delays, sweeps = [], []

    def point(under, codes, delay, corner):
        block = {"frequency": freq.astype(complex), "under": np.full(freq.size, under + 0j)}
        for k, code in enumerate(codes):
            block[f"weight{k}"] = np.full(freq.size, code + 0j)
        unique = 1e-3 * len(delays) if under < 0 else 0.0
        reference = (0.3 + unique) * np.exp(-2j * np.pi * freq * 50e-12) * echo(freq, 0.4, 80e-12)
        block["port"] = reference
        block["input"] = np.full(freq.size, 0.25 * np.exp(-0.3j))
        if under >= 0:
            size = echoes.get((under, codes[under]), 0.0)
            size_at_code = 0.5 * (1 + 0.1 * under) if abs(codes[under]) == 31 else 0.5
            block["port"] = reference + size_at_code * np.exp(-2j * np.pi * freq * delay) * echo(freq, size, 200e-12)
        delays.append(block)
        sweep = {"frequency": wide.astype(complex), "under": np.full(27, under + 0j)}
        for k in range(4):
            sweep[f"tap{k}"] = 1 / (1 + 1j * wide / corner)
        sweeps.append(sweep)

    point(-1, (0, 0, 0, 0), 0, 20e9)
    for k in range(4):
        for state in (31, -31):
            codes = [state] * 4
            codes[k] = 0
            point(-1, tuple(codes), 0, 20e9)
    for k in range(4):
        for code, offset in ((31, 1e-12 * k + 0.05e-12), (-31, 0.1e-12 + 0.01e-12 * k), (8, 0.2e-12 + 0.01e-12 * k), (-8, 0.01e-12 * k)):
            codes = [0] * 4
            codes[k] = code
            point(k, tuple(codes), 300e-12 + offset, 12e9 - k * 1e9 if code == 31 else 12e9)
    return delays, sweeps


def tap_figures(tmp_path, monkeypatch, capsys, echoes=None):
    delays, sweeps = tap_points(echoes)
    write_blocks(tmp_path / "delay.dat", delays)
    write_blocks(tmp_path / "wide.dat", sweeps)
    return printed_figures(tmp_path, monkeypatch, capsys, post.tap)


def test_tap_figures_from_known_delays(tmp_path, monkeypatch, capsys):
    figures = tap_figures(tmp_path, monkeypatch, capsys)
    assert figures["delay_spread_ps"] == pytest.approx(3.02, abs=0.01)
    assert figures["bandwidth_ghz"] == pytest.approx(9.0, rel=0.03)
    assert figures["ripple_ps"] < 0.05


def test_tap_gains_of_each_tap_at_full_weight(tmp_path, monkeypatch, capsys):
    delays, sweeps = tap_points()
    write_blocks(tmp_path / "delay.dat", delays)
    write_blocks(tmp_path / "wide.dat", sweeps)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.tap()
    gains = [float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines() if line.startswith("gain_db = ")]
    # each tap adds 0.5 (1 + 0.1 k) against an input of 0.25
    expected = sorted(20 * np.log10(2 * (1 + 0.1 * k)) for k in range(4) for _ in (31, -31))
    assert sorted(gains) == pytest.approx(expected, abs=0.01)


def test_tap_gain_needs_the_zero_point_and_the_input(tmp_path, monkeypatch):
    delays, sweeps = tap_points()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_blocks(tmp_path / "delay.dat", delays[1:])
    write_blocks(tmp_path / "wide.dat", sweeps[1:])
    with pytest.raises(ValueError):
        post.tap()
    for block in delays:
        del block["input"]
    write_blocks(tmp_path / "delay.dat", delays)
    write_blocks(tmp_path / "wide.dat", sweeps)
    with pytest.raises(KeyError):
        post.tap()


@pytest.mark.parametrize("large, small", [((2, 31), (0, -8)), ((0, -8), (2, 31))])
def test_tap_ripple_is_the_largest_echo(tmp_path, monkeypatch, capsys, large, small):
    figures = tap_figures(tmp_path, monkeypatch, capsys, {large: 0.1, small: 0.05})
    assert figures["ripple_ps"] == pytest.approx(echo_ripple(0.1, 200e-12) * 1e12, rel=0.02)


def test_delay_ripple_of_one_echo():
    freq = np.linspace(0.5e9, 8e9, 301)
    transfer = np.exp(-2j * np.pi * freq * 120e-12) * echo(freq, 0.1, 200e-12)
    assert post.delay_ripple(freq, transfer) == pytest.approx(echo_ripple(0.1, 200e-12), rel=0.02)
    assert post.delay_ripple(freq, np.conj(transfer)) == pytest.approx(echo_ripple(0.1, 200e-12), rel=0.02)


def test_delay_ripple_counts_only_its_band():
    freq = np.linspace(0.5e9, 8e9, 301)
    outside = np.where(freq > 6.5e9, echo(freq, 0.3, 200e-12), 1.0)
    assert post.delay_ripple(freq, outside) < 1e-15


@pytest.mark.parametrize("bad", ["narrow", "nan"])
def test_delay_ripple_rejects_a_garbled_sweep(bad):
    freq = np.linspace(0.5e9, 8e9, 301) if bad == "nan" else np.linspace(1.5e9, 8e9, 301)
    transfer = echo(freq, 0.1, 200e-12)
    if bad == "nan":
        transfer[40] = np.nan
    with pytest.raises(ValueError):
        post.delay_ripple(freq, transfer)


def test_largest_ripple_in_both_orders():
    assert post.largest_ripple({0: [1e-12, 3e-12], 1: [2e-12], 2: [0.5e-12], 3: [1e-12]}) == (0, 3e-12)
    assert post.largest_ripple({0: [1e-12], 1: [2e-12], 2: [0.5e-12], 3: [3e-12, 1e-12]}) == (3, 3e-12)
    with pytest.raises(ValueError):
        post.largest_ripple({0: [1e-12], 1: []})


def test_tap_fails_on_a_missing_point(tmp_path, monkeypatch):
    delays, sweeps = tap_points()
    write_blocks(tmp_path / "delay.dat", delays[:-1])
    write_blocks(tmp_path / "wide.dat", sweeps[:-1])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="missing"):
        post.tap()


def test_tap_fails_on_a_repeated_response(tmp_path, monkeypatch):
    delays, sweeps = tap_points()
    delays[-1]["port"] = delays[-2]["port"].copy()
    write_blocks(tmp_path / "delay.dat", delays)
    write_blocks(tmp_path / "wide.dat", sweeps)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="same response"):
        post.tap()


def test_tap_fails_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        post.tap()


@pytest.mark.parametrize("loud", [0, 3])
def test_feedthrough_takes_the_loudest_tap(tmp_path, monkeypatch, capsys, loud):
    freq = np.linspace(1e9, 5e9, 9)
    zero = {"frequency": freq.astype(complex), "full": np.zeros(9, complex)}
    full = {"frequency": freq.astype(complex), "full": np.ones(9, complex)}
    for k in range(4):
        zero[f"tap{k}"] = np.full(9, 0.005 + 0j)
        full[f"tap{k}"] = np.full(9, 2.0 + 0j) if k == 1 else np.zeros(9, complex)
    zero[f"tap{loud}"] = 0.02 * (1 + freq / 5e9) + 0j
    write_blocks(tmp_path / "feedthrough.dat", [zero, full])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.feedthrough()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["feedthrough_db"]) == pytest.approx(20 * np.log10(0.04 / 2.0), abs=1e-6)


def test_feedthrough_fails_on_a_missing_point(tmp_path, monkeypatch):
    freq = np.linspace(1e9, 5e9, 9)
    zero = {"frequency": freq.astype(complex), "full": np.zeros(9, complex)}
    for k in range(4):
        zero[f"tap{k}"] = np.full(9, 0.005 + 0j)
    write_blocks(tmp_path / "feedthrough.dat", [zero])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="full-scale"):
        post.feedthrough()



def compress_blocks(tmp_path, gains, stop=3e-9):
    """AC points of gain 0.5 and transients at 400 mVppd whose gain is the given share of it, by code."""
    small, large = [], []
    time = np.arange(0, stop + 1e-15, 1e-12)
    for weight, share in gains.items():
        sign = np.sign(weight)
        small.append({"frequency": np.array([1e9 + 0j]), "weight": np.array([weight + 0j]),
                      "input": np.array([1 + 0j]), "output": np.array([0.5 * sign + 0j])})
        wave = 0.2 * np.sin(2 * np.pi * 1e9 * time)
        large.append({"time": time, "weight": np.full(time.size, float(weight)), "input": wave,
                      "output": 0.5 * share * sign * wave + 0.01})
    write_blocks(tmp_path / "small.dat", small)
    write_blocks(tmp_path / "large.dat", large)


def compress_figure(tmp_path, monkeypatch, capsys):
    return printed_figures(tmp_path, monkeypatch, capsys, post.compress)["gain_change_db"]


@pytest.mark.parametrize("worse", [31, -31])
def test_compress_takes_the_worse_code(tmp_path, monkeypatch, capsys, worse):
    other = -worse
    compress_blocks(tmp_path, {worse: 0.5, other: 0.9})
    assert compress_figure(tmp_path, monkeypatch, capsys) == pytest.approx(20 * np.log10(0.5), abs=1e-3)


def test_compress_reads_a_gain_rise_with_its_sign(tmp_path, monkeypatch, capsys):
    compress_blocks(tmp_path, {31: 1.1, -31: 0.99})
    assert compress_figure(tmp_path, monkeypatch, capsys) == pytest.approx(20 * np.log10(1.1), abs=1e-3)


def test_compress_fails_without_a_code(tmp_path, monkeypatch, capsys):
    compress_blocks(tmp_path, {31: 0.9})
    with pytest.raises(ValueError, match="codes"):
        compress_figure(tmp_path, monkeypatch, capsys)


def test_compress_fails_on_a_short_transient(tmp_path, monkeypatch, capsys):
    compress_blocks(tmp_path, {31: 0.9, -31: 0.9}, stop=2.5e-9)
    with pytest.raises(ValueError, match="ends before"):
        compress_figure(tmp_path, monkeypatch, capsys)


def test_tone_amplitude_of_a_drifting_tone():
    time = np.linspace(0, 100e-9, 2001)
    signal = 0.3 + 2e6 * time + 0.02 * np.sin(2 * np.pi * post.TONE * time + 0.7)
    assert post.tone_amplitude(time, signal, 30e-9) == pytest.approx(0.02, rel=1e-3)
    assert post.tone_amplitude(time, signal, 60e-9, 2) == pytest.approx(0.02, rel=1e-3)
    assert post.tone_amplitude(time, 2 * signal, 30e-9) == pytest.approx(0.04, rel=1e-3)


def test_tone_window_outside_the_record_fails():
    time = np.linspace(0, 100e-9, 2001)
    with pytest.raises(ValueError, match="outside"):
        post.tone_amplitude(time, np.sin(2 * np.pi * post.TONE * time), 95e-9)


def held_block(current=50e-6, headroom=0.8):
    time = np.array([0.0, 1e-9, 2e-9])
    return {"time": time, "i(vcc)": np.full(3, -current), "v(vcc)": np.full(3, 3.3), "v(vti)": np.full(3, 3.3 - headroom)}


def test_powered_down_needs_low_current_and_vti_held():
    post.check_powered_down(held_block(), 1e-9)
    with pytest.raises(RuntimeError, match="not in power-down"):
        post.check_powered_down(held_block(current=5e-3), 1e-9)
    with pytest.raises(RuntimeError, match="held level"):
        post.check_powered_down(held_block(headroom=0.02), 1e-9)


def wake_ac_block(ready=280e-9, errors=(0.0, 0.0, 0.0, 0.0), stop=1100e-9, ready_rises=True):
    """A release at 100 ns with each tap's tone off its final amplitude by a share that decays after ready."""
    time = np.arange(0, stop + 1e-12, 0.25e-9)
    block = {"time": time, "v(en)": np.where(time >= 100e-9, 1.2, 0.0),
             "v(ready)": np.where(ready_rises & (time >= ready), 1.2, 0.0),
             "v(vcc)": np.full_like(time, 3.3), "v(vti)": np.full_like(time, 2.45),
             "i(vcc)": np.where(time < 100e-9, -30e-6, -35e-3), "line": np.full_like(time, 2.44)}
    for k, error in enumerate(errors):
        amplitude = 1e-3 * (1 + error / 100 * np.exp(-np.maximum(time - ready, 0) / 1e-6) * (time < stop - 50e-9))
        block[f"tap{k}"] = (2e-3 + amplitude * np.sin(2 * np.pi * post.TONE * time)) * (-1) ** k
    return block


def wake_ac_figures(tmp_path, monkeypatch, capsys, block):
    write_blocks(tmp_path / "wake.dat", [block])
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27\n")
    return printed_figures(tmp_path, monkeypatch, capsys, post.wake_ac)


@pytest.mark.parametrize("errors", [(0.2, 0.9, 0.1, 0.0), (0.0, 0.1, 0.9, 0.2)])
def test_wake_ac_takes_the_worst_tap(tmp_path, monkeypatch, capsys, errors):
    figures = wake_ac_figures(tmp_path, monkeypatch, capsys, wake_ac_block(errors=errors))
    assert figures["ready_ns"] == pytest.approx(180, abs=0.3)
    assert figures["gain_error_pct"] == pytest.approx(0.9, abs=0.02)


def test_wake_ac_fails_without_ready(tmp_path, monkeypatch, capsys):
    with pytest.raises(RuntimeError, match="ready never rose"):
        wake_ac_figures(tmp_path, monkeypatch, capsys, wake_ac_block(ready_rises=False))


def test_wake_ac_fails_without_a_tap(tmp_path, monkeypatch, capsys):
    block = wake_ac_block()
    del block["tap3"]
    with pytest.raises(KeyError):
        wake_ac_figures(tmp_path, monkeypatch, capsys, block)


def test_wake_ac_fails_when_ready_comes_in_the_final_window(tmp_path, monkeypatch, capsys):
    with pytest.raises(RuntimeError, match="final window"):
        wake_ac_figures(tmp_path, monkeypatch, capsys, wake_ac_block(ready=1090e-9))


@pytest.mark.parametrize("taps, detector", [(1.43, 1.2), (1.2, 1.43)])
def test_vce_ac_takes_the_taps_or_the_detector(tmp_path, monkeypatch, capsys, taps, detector):
    blocks = [nets_block(taps, detector, 0), nets_block(1.3, 1.1, 1)]
    write_blocks(tmp_path / "vce.dat", blocks)
    figures = printed_figures(tmp_path, monkeypatch, capsys, post.vce_ac)
    assert figures["max_vce_v"] == pytest.approx(1.43)
    assert figures["release_vce_v"] == pytest.approx(1.3)


@pytest.mark.parametrize("order", [1, -1])
def test_vce_ac_keeps_each_run_to_its_own_figure(tmp_path, monkeypatch, capsys, order):
    blocks = [nets_block(1.46, 1.1, 0), nets_block(1.2, 1.52, 1)][::order]
    write_blocks(tmp_path / "vce.dat", blocks)
    figures = printed_figures(tmp_path, monkeypatch, capsys, post.vce_ac)
    assert figures["max_vce_v"] == pytest.approx(1.46)
    assert figures["release_vce_v"] == pytest.approx(1.52)


@pytest.mark.parametrize("trials", [[1], [0], [0, 5]])
def test_vce_ac_fails_without_both_runs(tmp_path, monkeypatch, capsys, trials):
    write_blocks(tmp_path / "vce.dat", [nets_block(1.2, 1.1, trial) for trial in trials])
    with pytest.raises(ValueError, match="release run"):
        printed_figures(tmp_path, monkeypatch, capsys, post.vce_ac)
