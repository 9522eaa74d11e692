import math

import numpy as np
import pytest

from diophase import phase, plots
from diophase.phase import MeasurementError

VDD = 1.8
FREQUENCY = 2.5e8
CYCLE = 1 / FREQUENCY
START = 100e-9 + 0.3e-9
STEP = 10 * CYCLE
CODES = 4
ERRORS_DEG = [0.8, -1.2, 0.3, 0.1]


def logic_input(pin, changes, initial=0):
    """A PWL source written the way the command benches write it."""
    points, previous = ["0", "{vdd}" if initial else "0"], initial
    for time, value in changes:
        if value == previous:
            continue
        points += [f"{time - 50e-12:.6g}", "{vdd}" if previous else "0", f"{time + 50e-12:.6g}", "{vdd}" if value else "0"]
        previous = value
    return f"v{pin}_drive {pin}_drive 0 pwl({' '.join(points)})\nr{pin}_drive {pin}_drive {pin} 1k"


def rot_deck(codes=range(1, CODES), step=STEP):
    lines = ["* 32 codes at f_op", logic_input("PD", [(5.1e-9, 0)], initial=1)]
    for bit in range(4, -1, -1):
        lines.append(logic_input(f"PH{bit}", [(START + code * step, (code >> bit) & 1) for code in codes]))
    lines.append("tran 100p 300n")
    return "\n".join(lines) + "\n"


def header(vdd=VDD):
    return f"* tt\n.temp 27\n.param vdd={vdd}\n.param f_op=250000000.0\n"


def rot_waves():
    time = np.arange(0.0, START + CODES * STEP + 2e-9, 10e-12)
    code = np.clip(np.floor((time - START) / STEP), 0, CODES - 1).astype(int)
    lag = 40.0 + code * phase.STEP_DEG + np.array(ERRORS_DEG)[code]
    cycles = FREQUENCY * time - lag / 360.0
    output = np.where((cycles % 1.0) < 0.5, VDD, 0.0)
    reference = 0.4 * np.sin(2 * math.pi * FREQUENCY * time)
    return time, reference, output


def write_table(path, time, columns):
    rows = np.column_stack([time] + list(columns.values()))
    np.savetxt(path, rows, header=" ".join(["time"] + list(columns)), comments="", fmt="%.9e")


def netlists(run, extracted=("dp_warray",), cells=plots.WHOLE_CIRCUIT):
    folder = run / "netlists"
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        (folder / (f"{cell}.spice" if cell in extracted else f"{cell}.schematic.spice")).write_text("")


def logged(result, shift_deg=0.0):
    lines = ["ictl_ua = 82.341", "code  phase_deg  ideal_deg  error_deg edges"]
    for code in result.codes:
        lines.append(f"{code.code:4d} {code.phase_deg:10.3f} {code.ideal_deg:10.3f} "
                     f"{code.error_deg + shift_deg:10.3f} {code.edges:5d}")
    lines.append(f"rms_err_deg = {result.rms_error_deg:.4f}")
    return "\n".join(lines) + "\n"


@pytest.fixture
def rot_run(tmp_path):
    folder = tmp_path / "spec" / "rot" / "tt"
    folder.mkdir(parents=True)
    (folder / "rot.sp").write_text(rot_deck())
    (folder / "header.spice").write_text(header())
    time, reference, output = rot_waves()
    write_table(folder / "rot.dat", time, {"i_tap": reference, "out": output})
    expected = phase.rotation(phase.Waveforms(time, reference, output), START, STEP, CODES, 4, 0.0, VDD / 2)
    (folder / "command.log").write_text(logged(expected))
    netlists(tmp_path)
    return tmp_path, folder, expected


def test_code_schedule_reads_start_and_step_from_the_deck():
    start, step, codes = plots.code_schedule(rot_deck())
    assert codes == CODES
    assert start == pytest.approx(START, abs=5e-12)
    assert step == pytest.approx(STEP, abs=5e-12)


def test_code_schedule_of_32_codes_with_six_digit_times():
    start, step, codes = plots.code_schedule(rot_deck(range(1, 32)))
    assert codes == 32
    assert start == pytest.approx(START, abs=5e-12)
    assert step == pytest.approx(STEP, abs=1e-12)


def test_a_skipped_code_fails():
    with pytest.raises(MeasurementError, match="where code 2 was expected"):
        plots.code_schedule(rot_deck([1, 3]))


def test_uneven_code_steps_fail():
    deck = rot_deck().replace(logic_input("PH0", [(START + STEP, 1), (START + 2 * STEP, 0), (START + 3 * STEP, 1)]),
                              logic_input("PH0", [(START + STEP, 1), (START + 2 * STEP, 0), (START + 3.2 * STEP, 1)]))
    with pytest.raises(MeasurementError, match="not evenly spaced"):
        plots.code_schedule(deck)


@pytest.mark.parametrize("deck", ["vPH0_drive PH0_drive 0 pwl(0 0 1e-9)", "vPH0_drive PH0_drive 0 pwl(0 0 1e-9 0.9)",
                                  "vPH0_drive PH0_drive 0 pwl(0 0 1e-9x {vdd})", "* no sources"])
def test_a_garbled_pwl_fails(deck):
    with pytest.raises(MeasurementError):
        plots.pwl_points(deck, "vPH0_drive")


def test_release_is_the_middle_of_the_pd_edge():
    assert plots.release_time(rot_deck()) == pytest.approx(5.1e-9, abs=1e-15)


def test_a_deck_that_never_releases_pd_fails():
    with pytest.raises(MeasurementError, match="PD falls 0 times"):
        plots.release_time("vPD_drive PD_drive 0 pwl(0 {vdd})\n")


def test_deck_param_needs_exactly_one_number():
    assert plots.deck_param(header(), "vdd") == pytest.approx(VDD)
    with pytest.raises(MeasurementError):
        plots.deck_param(header() + ".param vdd=1.62\n", "vdd")
    with pytest.raises(MeasurementError):
        plots.deck_param(".param vdd={supply}\n", "vdd")
    with pytest.raises(MeasurementError):
        plots.deck_param("* nothing\n", "vdd")


def test_corner_rotation_agrees_with_the_bench_table(rot_run):
    run, _, expected = rot_run
    result = plots.corner_rotation(run, "tt")
    assert [code.error_deg for code in result.codes] == pytest.approx([code.error_deg for code in expected.codes], abs=1e-3)
    assert result.rms_error_deg == pytest.approx(expected.rms_error_deg, abs=1e-3)


def test_a_table_that_disagrees_with_the_waveforms_fails(rot_run):
    run, folder, expected = rot_run
    (folder / "command.log").write_text(logged(expected, shift_deg=0.05))
    with pytest.raises(MeasurementError, match="differ from the bench's table"):
        plots.corner_rotation(run, "tt")


def test_a_log_without_the_table_fails(rot_run):
    run, folder, _ = rot_run
    (folder / "command.log").write_text("ictl_ua = 82.341\nrms_err_deg = 1.5\n")
    with pytest.raises(MeasurementError, match="0 per-code tables"):
        plots.corner_rotation(run, "tt")


@pytest.mark.parametrize("name", ["rot.dat", "rot.sp", "header.spice", "command.log"])
def test_a_missing_rot_file_fails(rot_run, name):
    run, folder, _ = rot_run
    (folder / name).unlink()
    with pytest.raises(MeasurementError):
        plots.corner_rotation(run, "tt")


def test_a_garbled_waveform_file_fails(rot_run):
    run, folder, _ = rot_run
    lines = (folder / "rot.dat").read_text().split("\n")
    lines[500] = lines[500].replace("e", "x", 1)
    (folder / "rot.dat").write_text("\n".join(lines))
    with pytest.raises(MeasurementError, match="not a number"):
        plots.corner_rotation(run, "tt")


def test_netlist_source_names_what_was_extracted(tmp_path):
    netlists(tmp_path)
    assert plots.netlist_source(tmp_path, plots.WHOLE_CIRCUIT) == "extracted array, schematic blocks"
    schematic = tmp_path / "schematic"
    netlists(schematic, extracted=())
    assert plots.netlist_source(schematic, plots.WHOLE_CIRCUIT) == "schematic blocks"
    (tmp_path / "netlists" / "dp_ctrl.schematic.spice").unlink()
    with pytest.raises(MeasurementError, match="no netlist of dp_ctrl"):
        plots.netlist_source(tmp_path, plots.WHOLE_CIRCUIT)


def tune_log(points=8, skip=None, bad=None):
    lines = ["No. of Data Rows : 6614"]
    for k in range(points):
        current = 20.0 * 10 ** (k / 7) * 0.97
        frequency = 80.0 * (current / 20.0) ** 0.8
        if k != skip:
            lines.append(f"f{k}_mhz = {'nan' if k == bad else f'{frequency:.6e}'}")
            lines.append(f"ictl{k}_ua = {current:.5e}")
    return "\n".join(lines) + "\n"


def tune_folder(tmp_path, log):
    folder = tmp_path / "tune_curve"
    folder.mkdir()
    (folder / "run.log").write_text(log)
    (folder / "run.sp").write_text("* run at ss, 1.62 V, -20 C\n.temp -20\n.param vdd=1.62\n")
    return folder


def test_tuning_points_read_every_point(tmp_path):
    current, frequency, temperature = plots.tuning_points(tune_folder(tmp_path, tune_log()))
    assert len(current) == 8 and len(frequency) == 8
    assert current[0] == pytest.approx(19.4, rel=1e-4)
    assert temperature == -20


@pytest.mark.parametrize("log", [tune_log(skip=3), tune_log(bad=5), tune_log() + "f2_mhz = 1.0e+02\n", ""])
def test_a_missing_or_garbled_tuning_point_fails(tmp_path, log):
    with pytest.raises(MeasurementError):
        plots.tuning_points(tune_folder(tmp_path, log))


def test_a_missing_tuning_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        plots.tuning_points(tmp_path)


def test_a_missing_run_fails_the_command(tmp_path, capsys):
    assert plots.main(["rotation", str(tmp_path), "--out", str(tmp_path / "plots")]) == 1
    assert "no such file" in capsys.readouterr().err
    assert not (tmp_path / "plots").exists()
