# =============================================================================
# test_plain.py : plain-design bound and the comparison's measures
# =============================================================================

import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "plain"))

import compare
import id4_sweep
from classab import BenchError
from classab_bound import cutoff_bound, plain_cutoff_bound


# -----------------------------------------------------------------------------
# Equation 4, worked by hand
# -----------------------------------------------------------------------------

def test_plain_bound_below_n_of_two():
    # N = 1, I_D2 = 1 mA: I_TOT = 4 mA, M4 cuts off at I_D4 / 2
    assert plain_cutoff_bound(1.0, 4e-3) == pytest.approx(0.5e-3, rel=1e-6)


def test_plain_bound_above_n_of_two():
    # N = 2.5, I_D2 = 1 mA: I_TOT = 7 mA, cut-off at I_D4 - I_D2, 21% of I_TOT as in Fig. 6
    assert plain_cutoff_bound(2.5, 7e-3) == pytest.approx(1.5e-3, rel=1e-6)
    assert plain_cutoff_bound(2.5, 7e-3) / 7e-3 == pytest.approx(0.214, abs=0.001)


def test_plain_bound_meets_itself_at_n_of_two():
    assert plain_cutoff_bound(2 - 1e-9, 6e-3) == pytest.approx(plain_cutoff_bound(2 + 1e-9, 6e-3), rel=1e-6)


def test_plain_bound_is_under_the_class_ab_bound():
    total = 2 * (1 + 2.5) * 1e-3
    assert plain_cutoff_bound(2.5, total) < cutoff_bound(1 / 9, 7, 2.5, total + 2 * 2.5e-3 / 9)


def test_plain_bound_refuses_a_zero_ratio():
    with pytest.raises(ValueError):
        plain_cutoff_bound(0, 4e-3)


# -----------------------------------------------------------------------------
# Starving side, least current and cut-off
# -----------------------------------------------------------------------------

def linear_rows(steps=301, end=1.5e-3):
    """M4p falls by 1 mA and V_GS - V_th by 0.2 V per mA, M4n rises."""
    rows = []
    for step in range(steps):
        photo = end * step / (steps - 1)
        rows.append([photo, 1.5e-3 - photo, 1.5e-3 + photo, 0.25 - 200 * photo, 0.25 + 100 * photo])
    return rows


def test_starving_side_is_the_lesser_current_in_either_order():
    rows = [[0.0, 1e-3, 2e-3, 0.1, 0.3], [1e-4, 3e-3, 0.5e-3, 0.4, 0.05]]
    assert compare.starving(rows) == [(0.0, 1e-3, 0.1), (1e-4, 0.5e-3, 0.05)]


def test_least_current_in_either_order():
    falling = [(0.0, 2e-3, 0.3), (1e-3, 1e-4, 0.01), (1.5e-3, 3e-4, 0.02)]
    rising = [(0.0, 2e-3, 0.3), (1e-3, 3e-4, 0.02), (1.5e-3, 1e-4, 0.01)]
    assert compare.least_current(falling) == (1e-4, 1e-3)
    assert compare.least_current(rising) == (1e-4, 1.5e-3)


def test_cutoff_of_a_known_line():
    # 0.25 V - 0.2 V/mA reaches zero at 1.25 mA
    points = compare.starving(linear_rows())
    assert compare.cutoff(points) == pytest.approx(1.25e-3, rel=1e-3)


def test_cutoff_reads_the_starving_side_only():
    # the rising side would never cut off, the falling one does
    rows = [[photo, n, p, vgt_n, vgt_p] for photo, p, n, vgt_p, vgt_n in linear_rows()]
    assert compare.cutoff(compare.starving(rows)) == pytest.approx(1.25e-3, rel=1e-3)


def test_no_cutoff_when_the_threshold_is_never_reached():
    rows = linear_rows()
    for row in rows:
        row[3] = 0.25 - 100 * row[0]
    assert compare.cutoff(compare.starving(rows)) is None


def test_cutoff_is_the_first_crossing():
    points = [(0.0, 1e-3, 0.2), (1e-3, 1e-4, -0.1), (1.5e-3, 2e-4, 0.05)]
    assert compare.cutoff(points) == pytest.approx(1e-3 * 0.2 / 0.3, rel=1e-6)


def test_cut_off_with_no_photocurrent_fails():
    with pytest.raises(compare.CompareError, match="no photocurrent"):
        compare.cutoff([(0.0, 1e-6, -0.01), (1e-3, 1e-6, -0.02)])


# -----------------------------------------------------------------------------
# Sweep and log files
# -----------------------------------------------------------------------------

def write_rows(path, rows):
    with open(path, "w") as handle:
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def test_sweep_reads_back(tmp_path):
    path = tmp_path / "id4_sweep.txt"
    write_rows(path, linear_rows())
    rows = compare.load_sweep(str(path))
    assert len(rows) == 301
    assert rows[-1][1] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("damage, message", [
    (lambda text: "", "only 0 rows"),
    (lambda text: text.replace("e-03", "x-03", 1), "not a number"),
    (lambda text: text.replace("\n", " 1.0\n", 1), "columns"),
    (lambda text: "\n".join(text.splitlines()[:200]) + "\n", "not from 0"),
    (lambda text: "\n".join(text.splitlines()[1:]) + "\n", "not from 0"),
    (lambda text: text.replace(text.split()[5], "nan", 1), "not finite"),
])
def test_garbled_sweep_fails(tmp_path, damage, message):
    path = tmp_path / "id4_sweep.txt"
    write_rows(path, linear_rows())
    path.write_text(damage(path.read_text()))
    with pytest.raises(compare.CompareError, match=message):
        compare.load_sweep(str(path))


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="cannot read"):
        compare.load_sweep(str(tmp_path / "id4_sweep.txt"))


def test_figures_need_every_name(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("pwd_pct = 17.36\nbit_errors = 0\n")
    assert compare.read_figures(str(path), ["pwd_pct"]) == {"pwd_pct": 17.36}
    with pytest.raises(compare.CompareError, match="no packet1_extra_crossings"):
        compare.read_figures(str(path), ["pwd_pct", "packet1_extra_crossings"])


def test_garbled_figure_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("pwd_pct = 17.3.6\n")
    with pytest.raises(compare.CompareError, match="not a number"):
        compare.read_figures(str(path), ["pwd_pct"])


# -----------------------------------------------------------------------------
# Whole runs
# -----------------------------------------------------------------------------

QUIESCENT = {"id2_ua": 562.0, "id4_ua": 1507.0, "id5_ua": 381.0, "id6_ua": 163.0, "id7_ua": 163.0,
             "id9_ua": 1132.0, "vb5_v": 0.558, "x_cm_error_mv": 1.0, "m5_margin_mv": 398.0,
             "vb5_margin_mv": 228.0}


def make_run(folder, transconductor, eye_pwd=17.36):
    for corner in compare.CORNERS:
        sweep = os.path.join(folder, "spec", "id4sweep", corner)
        os.makedirs(sweep)
        figures = dict(QUIESCENT, transconductor_devices=6 if transconductor else 0)
        if not transconductor:
            figures.update(id5_ua=1514.0, id6_ua=0, id7_ua=0, id9_ua=0)
        with open(os.path.join(sweep, "command.log"), "w") as handle:
            handle.writelines(f"{name} = {value}\n" for name, value in figures.items())
        write_rows(os.path.join(sweep, "id4_sweep.txt"), linear_rows())
        for bench in ("eye", "overload"):
            os.makedirs(os.path.join(folder, "spec", bench, corner))
            with open(os.path.join(folder, "spec", bench, corner, "post.log"), "w") as handle:
                handle.write(f"packet1_extra_crossings = 0\npwd_pct = {eye_pwd}\nbit_errors = 0\n")
        os.makedirs(os.path.join(folder, "spec", "loop", corner))
        with open(os.path.join(folder, "spec", "loop", corner, "post.log"), "w") as handle:
            handle.write("pm_cm_0_deg = 82.85\ncm_0_crossover_mhz = 6.723\n")


def test_class_ab_run_gives_its_bound(tmp_path):
    make_run(str(tmp_path), transconductor=True)
    summary = compare.design(str(tmp_path), transconductor=True)["typ"]
    n = 1507 / 562
    total = 2 * (562 + 1507 + 163) * 1e-6
    assert summary["bound"] == pytest.approx(cutoff_bound(163 / 1507, 1132 / 163, n, total), rel=1e-9)
    assert summary["cutoff"] == pytest.approx(1.25e-3, rel=1e-3)
    assert summary["eye"] == "17.36"


def test_plain_run_gives_equation_4(tmp_path):
    make_run(str(tmp_path), transconductor=False)
    summary = compare.design(str(tmp_path), transconductor=False)["slow"]
    assert summary["bound"] == pytest.approx((1507 - 562) * 1e-6, rel=1e-9)
    assert summary["total"] == pytest.approx(2 * (1507 + 562) * 1e-6, rel=1e-9)


def test_swapped_run_folders_fail(tmp_path):
    make_run(str(tmp_path), transconductor=False)
    with pytest.raises(compare.CompareError, match="0 transconductor devices, expected 6"):
        compare.design(str(tmp_path), transconductor=True)


def test_missing_corner_fails(tmp_path):
    make_run(str(tmp_path), transconductor=True)
    shutil.rmtree(os.path.join(str(tmp_path), "spec", "overload", "slow"))
    with pytest.raises(compare.CompareError, match="overload"):
        compare.design(str(tmp_path), transconductor=True)


def test_failed_run_writes_nothing(tmp_path):
    product, plain = str(tmp_path / "product"), str(tmp_path / "plain")
    make_run(product, transconductor=True)
    make_run(plain, transconductor=False)
    os.remove(os.path.join(plain, "spec", "id4sweep", "slow", "id4_sweep.txt"))
    doc, picture = tmp_path / "out.md", tmp_path / "out.png"
    status = compare.main(["--product", product, "--plain", plain, "--command", "signoff sim",
                           "--doc", str(doc), "--plot", str(picture)])
    assert status == 1
    assert not doc.exists() and not picture.exists()


def test_document_names_both_bounds_and_distortion(tmp_path):
    product, plain = str(tmp_path / "product"), str(tmp_path / "plain")
    make_run(product, transconductor=True)
    make_run(plain, transconductor=False, eye_pwd=25.5)
    text = compare.document(compare.design(product, True), compare.design(plain, False),
                            {"commit": "commit abc", "command": "signoff sim", "product": "p", "plain": "q"})
    assert text.startswith("Generated by `make plain`")

    def cells(label):
        line = [line for line in text.splitlines() if line.startswith(f"| {label}")][0]
        return [cell.strip() for cell in line.split("|")[2:6]]

    assert cells("bound of equation 12")[1::2] == ["", ""]
    assert cells("bound of equation 4") == ["", "0.945", "", "0.945"]
    assert cells("distortion at 1 mA") == ["17.36", "25.50", "17.36", "25.50"]


# -----------------------------------------------------------------------------
# Roles of the sweep bench
# -----------------------------------------------------------------------------

def core(names):
    lines = [".subckt ltia_core vdd vss"]
    for name in names:
        model = "sg13_lv_nmos" if name[2] in "46" else "sg13_lv_pmos"
        lines.append(f"X{name[1:]} d g s b {model} w=1u l=0.5u")
    return "\n".join(lines + [".ends"]) + "\n"


BASE = ["xm2p", "xm2n", "xm4p", "xm4n", "xm5p", "xm5n"]
MIRRORS = ["xm6p", "xm6n", "xm7p", "xm7n", "xm9p", "xm9n"]


def test_product_fills_every_role():
    roles = id4_sweep.fill_roles(id4_sweep.core_devices(core(BASE + MIRRORS)))
    assert roles["M9n"] == ["xm9n"]
    assert roles["M4p"] == ["xm4p"]


def test_plain_core_leaves_the_mirror_roles_empty():
    roles = id4_sweep.fill_roles(id4_sweep.core_devices(core(BASE)))
    assert roles["M6p"] == [] and roles["M9n"] == []
    assert roles["M5n"] == ["xm5n"]


def test_part_of_the_transconductor_fails():
    with pytest.raises(BenchError, match="only part"):
        id4_sweep.fill_roles(id4_sweep.core_devices(core(BASE + MIRRORS[:4])))


def test_core_without_m5_fails():
    with pytest.raises(BenchError, match="M5n"):
        id4_sweep.fill_roles(id4_sweep.core_devices(core(BASE[:5])))
