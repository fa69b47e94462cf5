# =============================================================================
# test_plots.py : figures that the datasheet plots compute or read
# =============================================================================

import json
import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import plots

UNIT = 4e-9


# -----------------------------------------------------------------------------
# Run folders written for the tests
# -----------------------------------------------------------------------------

def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def table(rows):
    return "".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows)


def noise_run(folder, density=4e-12, printed_scale=1.0):
    """Flat density over the band, and the total that the deck would print."""
    frequencies = [1e5 * 10 ** (step / 50) for step in range(170)]
    write(os.path.join(folder, "noise.txt"), table([(frequency, density) for frequency in frequencies]))
    total = density * math.sqrt(frequencies[-1] - frequencies[0]) * printed_scale
    write(os.path.join(folder, "run.log"), f"Circuit: noise\nirn_na = {total * 1e9:.6g}\nout_noise_mv = 0.2\n")
    return total


QUIESCENT = {"id2p": 0.70e-3, "id2n": 0.70e-3, "id4p": 1.40e-3, "id4n": 1.40e-3,
             "id6p": 0.156e-3, "id6n": 0.156e-3}


def headroom_run(folder, end=3e-3, starving="id4p", burst="63.2", header=None):
    """Currents against photocurrent with one half falling linearly."""
    names = header or plots.CURRENTS
    lines = [" v-sweep " + " ".join(f"{name:<17}" for name in names)]
    steps = round(end / 20e-6)
    for step in range(steps + 1):
        photocurrent = step * 20e-6
        row = dict(QUIESCENT)
        row[starving] = QUIESCENT[starving] - 0.5 * photocurrent
        row["id4n" if starving == "id4p" else "id4p"] += 0.5 * photocurrent
        lines.append(" ".join(f"{value:.10e}" for value in [photocurrent] + [row[name] for name in plots.CURRENTS]))
    write(os.path.join(folder, "currents.txt"), "\n".join(lines) + "\n")
    log = "Circuit: headroom\nm4_margin_mv = 12.0\n"
    if burst is not None:
        log += f"id4_min_ua = {burst}\nid4_rest_ua = 1400\n"
    write(os.path.join(folder, "run.log"), log)


def post_log(path, distortions):
    text = ""
    for number, value in enumerate(distortions, 1):
        text += f"packet{number}_pwd_pct = {value}\npacket{number}_bit_errors = 0\n"
    write(path, text + "pwd_pct = 100.000\n")


def trim_run(spec, offsets, listed=None):
    rows = ["row,where,value,unit,netlist", "load_hold,typ,0.0,bits,schematic",
            "offset_trimmed,typ,0.31,mV,schematic"]
    for sample in listed or range(1, len(offsets) + 1):
        rows.append(f"offset_trimmed,typ sample {sample},{abs(offsets[sample - 1][1]):.6g},mV,schematic")
    rows.append('offset_untrimmed,"typ, sigma of 24 samples",1.15,mV,schematic')
    write(os.path.join(spec, "values.csv"), "\n".join(rows) + "\n")
    for sample, (before, after) in enumerate(offsets, 1):
        write(os.path.join(spec, "trim", f"typ_sample_{sample}", "command.log"),
              f"trim_noise_na = 52.9\noffset_untrimmed_mv = {before}\noffset_mv = {abs(after)}\n"
              f"residual_mv = {after}\nresidual_steps = 0.4\n")


def sample_offsets(count=plots.TRIM_SAMPLES):
    return [((-1) ** sample * (0.5 + sample * 0.1), (-1) ** (sample + 1) * 0.05 * sample)
            for sample in range(1, count + 1)]


# -----------------------------------------------------------------------------
# Noise density
# -----------------------------------------------------------------------------

def test_flat_density_integrates_to_density_times_root_bandwidth():
    frequencies = [step * 1e5 for step in range(11)]
    assert plots.integrated(frequencies, [2e-12] * 11) == pytest.approx(2e-9, rel=1e-9)


def test_power_density_rising_with_frequency_integrates_exactly():
    # density^2 = a f gives a F^2 / 2, which the trapezoid rule meets exactly
    frequencies = [step * 1e6 for step in range(21)]
    density = [math.sqrt(1e-30 * frequency) for frequency in frequencies]
    assert plots.integrated(frequencies, density) == pytest.approx(math.sqrt(1e-30 * 20e6 ** 2 / 2), rel=1e-9)


def test_noise_run_is_read_and_agrees_with_the_deck(tmp_path):
    total = noise_run(str(tmp_path))
    frequencies, density, printed = plots.noise_density(str(tmp_path))
    assert density[0] == pytest.approx(4e-12)
    assert printed == pytest.approx(total, rel=1e-5)
    assert frequencies[0] == pytest.approx(1e5)


@pytest.mark.parametrize("scale", [2.0, 0.5, math.sqrt(2)])
def test_density_that_disagrees_with_the_printed_total_fails(tmp_path, scale):
    noise_run(str(tmp_path), printed_scale=scale)
    with pytest.raises(plots.PlotError, match="integrates to"):
        plots.noise_density(str(tmp_path))


def test_noise_sweep_that_stops_early_fails(tmp_path):
    noise_run(str(tmp_path))
    path = tmp_path / "noise.txt"
    path.write_text("".join(path.read_text().splitlines(True)[:120]))
    with pytest.raises(plots.PlotError, match="covers"):
        plots.noise_density(str(tmp_path))


def test_garbled_noise_file_fails(tmp_path):
    noise_run(str(tmp_path))
    path = tmp_path / "noise.txt"
    path.write_text(path.read_text().replace("4.0000000000e-12", "4.0e-12x", 1))
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.noise_density(str(tmp_path))


def test_missing_noise_total_fails(tmp_path):
    noise_run(str(tmp_path))
    (tmp_path / "run.log").write_text("Circuit: noise\n")
    with pytest.raises(plots.PlotError, match="prints no irn_na"):
        plots.noise_density(str(tmp_path))


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.noise_density(str(tmp_path))


# -----------------------------------------------------------------------------
# Starving M4 and the ideal-mirror bound
# -----------------------------------------------------------------------------

def test_least_side_takes_the_smaller_half_in_both_orders():
    first, second = [3.0, 1.0, 5.0], [2.0, 4.0, 5.0]
    assert plots.least_side(first, second) == [2.0, 1.0, 5.0]
    assert plots.least_side(second, first) == [2.0, 1.0, 5.0]


def test_least_side_of_unequal_lengths_fails():
    with pytest.raises(plots.PlotError):
        plots.least_side([1.0, 2.0], [1.0])


def test_quiescent_total_sums_both_halves_at_zero_photocurrent():
    unequal = {"id2p": 0.70e-3, "id2n": 0.72e-3, "id4p": 1.40e-3, "id4n": 1.38e-3,
               "id6p": 0.156e-3, "id6n": 0.150e-3}
    currents = {name: [value, 0.0] for name, value in unequal.items()}
    assert plots.quiescent_total([0.0, 1e-3], currents) == pytest.approx(4.506e-3, rel=1e-9)


def test_quiescent_total_of_a_sweep_not_starting_at_zero_fails():
    currents = {name: [value] for name, value in QUIESCENT.items()}
    with pytest.raises(plots.PlotError, match="zero photocurrent"):
        plots.quiescent_total([10e-6], currents)


def test_level_at_interpolates_a_line():
    scale = [0.0, 1.0, 2.0, 3.0]
    values = [2 * point - 1 for point in scale]
    assert plots.level_at(scale, values, 0.25) == pytest.approx(-0.5)
    assert plots.level_at(scale, values, 2.5) == pytest.approx(4.0)
    assert plots.level_at(scale, values, 3.0) == pytest.approx(5.0)


def test_level_outside_the_sweep_fails():
    with pytest.raises(plots.PlotError, match="outside"):
        plots.level_at([0.0, 1.0], [0.0, 1.0], 1.5)


@pytest.mark.parametrize("starving", ["id4p", "id4n"])
def test_starving_sweep_follows_the_falling_half(tmp_path, starving):
    headroom_run(str(tmp_path), starving=starving)
    sweep, least, bound, burst = plots.starving_sweep(str(tmp_path))
    assert sweep[-1] == pytest.approx(3e-3)
    assert least[0] == pytest.approx(1.40e-3)
    assert plots.level_at(sweep, least, 1e-3) == pytest.approx(0.90e-3, rel=1e-6)
    assert least[-1] == pytest.approx(-0.10e-3, rel=1e-6)
    # (1 + 7/9) 2.625 - 1 over 2 (1 + 2.625 + 2.625/9) of 4.512 mA
    assert bound == pytest.approx(2.1120e-3, rel=1e-4)
    assert burst == pytest.approx(63.2e-6)


def test_sweep_that_stops_early_fails(tmp_path):
    headroom_run(str(tmp_path), end=1.5e-3)
    with pytest.raises(plots.PlotError, match="covers"):
        plots.starving_sweep(str(tmp_path))


def test_sweep_with_other_columns_fails(tmp_path):
    headroom_run(str(tmp_path), header=["id2p", "id2n", "id4n", "id4p", "id6p", "id6n"])
    with pytest.raises(plots.PlotError, match="expected the columns"):
        plots.starving_sweep(str(tmp_path))


@pytest.mark.parametrize("burst", [None, "nan", "-1.0e0x"])
def test_missing_or_garbled_burst_figure_fails(tmp_path, burst):
    headroom_run(str(tmp_path), burst=burst)
    with pytest.raises(plots.PlotError, match="id4_min_ua"):
        plots.starving_sweep(str(tmp_path))


# -----------------------------------------------------------------------------
# Range ladder
# -----------------------------------------------------------------------------

def test_ladder_distortion_is_read_in_packet_order(tmp_path):
    path = str(tmp_path / "post.log")
    post_log(path, ["0.527", "13.326", "100.000"])
    assert plots.ladder_distortion(path, 3) == [0.527, 13.326, 100.0]


def test_ladder_with_a_missing_rung_fails(tmp_path):
    path = str(tmp_path / "post.log")
    post_log(path, ["0.527", "13.326"])
    with pytest.raises(plots.PlotError, match="packet3_pwd_pct"):
        plots.ladder_distortion(path, 3)


def test_ladder_with_more_rungs_than_the_record_fails(tmp_path):
    path = str(tmp_path / "post.log")
    post_log(path, ["0.527", "13.326", "26.1"])
    with pytest.raises(plots.PlotError, match="more packets"):
        plots.ladder_distortion(path, 2)


def test_garbled_rung_fails(tmp_path):
    path = str(tmp_path / "post.log")
    post_log(path, ["0.527", "13.3.26"])
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.ladder_distortion(path, 2)


def test_waveform_that_ends_inside_the_packet_fails(tmp_path):
    packet = {"start": 20e-9, "unit_interval": UNIT, "peak": 10e-6, "bits": [1, 0] * 20}
    path = str(tmp_path / "range.txt")
    write(path, table([(step * 1e-9, 0.0) for step in range(60)]))
    with pytest.raises(plots.PlotError, match="covers"):
        plots.packet_wave(path, packet)


def test_packet_of_a_peak_must_be_in_the_record(tmp_path):
    packets = [{"start": 0.0, "unit_interval": UNIT, "peak": peak, "bits": [1, 0]} for peak in (20e-6, 1e-3)]
    with pytest.raises(plots.PlotError, match="10 uA"):
        plots.packet_at(packets, 10e-6, "ladder.json")
    assert plots.packet_at(packets, 1e-3, "ladder.json")["peak"] == 1e-3


# -----------------------------------------------------------------------------
# Trim offsets
# -----------------------------------------------------------------------------

def test_trim_offsets_keep_their_signs_and_order(tmp_path):
    offsets = sample_offsets()
    trim_run(str(tmp_path), offsets)
    found = plots.trim_offsets(str(tmp_path))
    assert len(found) == 24
    assert found[0] == pytest.approx((-0.6, 0.05))
    assert found[1] == pytest.approx((0.7, -0.10))
    assert [value for pair in found for value in pair] == pytest.approx([value for pair in offsets for value in pair])


def test_trim_run_without_values_fails_as_unfinished(tmp_path):
    trim_run(str(tmp_path), sample_offsets())
    os.remove(tmp_path / "values.csv")
    with pytest.raises(plots.PlotError, match="has not finished"):
        plots.trim_offsets(str(tmp_path))


def test_trim_run_with_fewer_samples_fails(tmp_path):
    offsets = sample_offsets()
    trim_run(str(tmp_path), offsets, listed=range(1, 24))
    with pytest.raises(plots.PlotError, match="23 samples"):
        plots.trim_offsets(str(tmp_path))


def test_trim_sample_without_its_log_fails(tmp_path):
    trim_run(str(tmp_path), sample_offsets())
    os.remove(tmp_path / "trim" / "typ_sample_7" / "command.log")
    with pytest.raises(plots.PlotError, match="typ_sample_7"):
        plots.trim_offsets(str(tmp_path))


def test_trim_log_that_disagrees_with_values_fails(tmp_path):
    offsets = sample_offsets()
    trim_run(str(tmp_path), offsets)
    log = tmp_path / "trim" / "typ_sample_3" / "command.log"
    log.write_text(log.read_text().replace(f"residual_mv = {offsets[2][1]}", f"residual_mv = {2 * offsets[2][1]}"))
    with pytest.raises(plots.PlotError, match="disagrees"):
        plots.trim_offsets(str(tmp_path))


def test_garbled_trim_values_fail(tmp_path):
    trim_run(str(tmp_path), sample_offsets())
    path = tmp_path / "values.csv"
    path.write_text(path.read_text().replace("typ sample 5,", "typ sample 5,zero"))
    with pytest.raises(plots.PlotError, match="garbled"):
        plots.trim_offsets(str(tmp_path))


# -----------------------------------------------------------------------------
# Whole runs
# -----------------------------------------------------------------------------

def complete_runs(root):
    """Inputs of every plot, small but complete."""
    run, schematic, trim = (os.path.join(root, name) for name in ("run", "schematic", "trim"))
    strong = {"start": 20e-9, "unit_interval": UNIT, "peak": 1e-3, "bits": [1, 0, 1, 1, 0, 0] * 3}
    ladder = [dict(strong, peak=peak, start=20e-9 + index * 100e-9)
              for index, peak in enumerate((10e-6, 100e-6, 1e-3))]
    write(os.path.join(root, "strong.json"), json.dumps({"packets": [strong]}))
    write(os.path.join(root, "ladder.json"), json.dumps({"packets": ladder}))
    square = table([(step * 0.5e-9, 0.05 * math.sin(step / 4.0)) for step in range(800)])
    for corner in plots.CORNERS:
        write(os.path.join(run, "ac", corner, "ac.txt"),
              table([(1e5 * 10 ** (step / 50), 5e3) for step in range(251)]))
        write(os.path.join(run, "range", corner, "range.txt"), square)
        post_log(os.path.join(run, "range", corner, "post.log"), ["0.5", "33.5", "19.6"])
        noise_run(os.path.join(run, "noise", corner))
        headroom_run(os.path.join(schematic, "headroom", corner))
    write(os.path.join(run, "eye", "typ", "eye.txt"), square)
    trim_run(trim, sample_offsets())
    return ["--run", run, "--schematic-run", schematic, "--trim-run", trim,
            "--record", os.path.join(root, "strong.json"), "--ladder", os.path.join(root, "ladder.json")]


def test_complete_runs_give_every_plot(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    assert plots.main(complete_runs(str(tmp_path)) + ["--out", str(out)]) == 0
    assert sorted(os.listdir(out)) == sorted([
        "ltia_transimpedance.png", "ltia_eye_1ma.png", "ltia_eye_10ua.png", "ltia_distortion.png",
        "ltia_noise_density.png", "ltia_classab_id4.png", "ltia_trim_offset.png"])


def test_one_missing_input_draws_nothing(tmp_path, capsys):
    out = tmp_path / "out"
    out.mkdir()
    arguments = complete_runs(str(tmp_path)) + ["--out", str(out)]
    os.remove(tmp_path / "run" / "range" / "slow" / "post.log")
    assert plots.main(arguments) == 1
    assert "post.log" in capsys.readouterr().err
    assert os.listdir(out) == []
