import importlib.util
import os
import pathlib

import pytest

from records import converter_record

from model.codes import bit_names
from model.dcset import dc_codes, dc_inputs

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("dc_bench", ROOT / "benches" / "dc.py")
dc_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(dc_bench)


def corner(folder, monkeypatch, simulator):
    """A corner's settings with a stand-in kit and a stand-in ngspice that exits with status."""
    kit = folder / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* stand-in\n")
    (folder / "header.spice").write_text("* header\n")
    (folder / "cells.spice").write_text((ROOT / "cells" / "arran_cdac.spice").read_text())
    tools = folder / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(simulator)
    (tools / "ngspice").chmod(0o755)
    settings = {"SIGNOFF_DIR": folder / "run", "SIGNOFF_HEADER": folder / "header.spice",
                "SIGNOFF_NETLIST": folder / "cells.spice", "PDK_ROOT": folder / "kit",
                "SIGNOFF_DVDD": "1.2", "SIGNOFF_VREF": "0.8", "SIGNOFF_VCM": "0.65",
                "SIGNOFF_TEMP": "27"}
    for name, value in settings.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


def test_unset_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dc_bench.main([]) == 1


def test_failed_simulations_fail(tmp_path, monkeypatch, capsys):
    corner(tmp_path, monkeypatch, "#!/bin/sh\necho 'Error: stand-in'\nexit 1\n")
    assert dc_bench.main([]) == 1
    assert "ngspice exited 1" in capsys.readouterr().err


def test_transistor_run_without_its_record_fails(tmp_path, monkeypatch, capsys):
    # every deck prints its figures and exits 0, and only the array deck writes its record
    figures = ("unit_ff = 2.13\ntop_ff = 2400\ntop_before_v = 0.65\nplate_before_v = 0.4\n"
               "top_final_v = 0.6496\nmsb_final_v = 0.8\nrest_final_v = 0\n"
               "offset_mv = 0.5\nvn_mv_rms = 0.2\niavdd_ua = 60\nivref_ua = 3\nidvdd_ua = 1\nivcm_ua = 0.2\n")
    record = "time v(rtg)\n0.1 900\n0.7 1500\n"
    corner(tmp_path, monkeypatch, f"#!/bin/sh\nprintf '{figures}'\nprintf '{record}' > rtg.txt\n")
    assert dc_bench.main([]) == 1
    assert "dc.txt" in capsys.readouterr().err


def test_written_deck_keeps_the_dc_set(tmp_path, monkeypatch):
    corner(tmp_path, monkeypatch, "#!/bin/sh\nexit 1\n")
    dc_bench.main([])
    text = (tmp_path / "run" / "dc" / "dc.sp").read_text()
    assert "{20.75*vref/1024}" in text
    assert ".include" in text and str(tmp_path / "cells.spice") in text
    assert "wrdata dc.txt" in text


def test_codes_and_agreement_of_a_whole_run(tmp_path, monkeypatch, capsys):
    # An ideal model (no offset, no injection) against transistor codes with one level a code high
    codes = dc_codes()
    codes[7] += 1
    conversions = [(0.2e-6 + index * 0.5e-6, level, 0.4e-6 + index * 0.5e-6, code)
                   for index, (level, code) in enumerate(zip(dc_inputs(0.8), codes))]
    record = converter_record(conversions, 8.3e-6)

    # ten strobes a conversion, the top plate where an ideal array puts it at the last one
    lsb = 0.8 / 1024
    time = record["time"]
    record["xdut.strobe"] = [0.0] * len(time)
    record["xdut.top"] = [0.65] * len(time)
    for hold, level, _, code in conversions:
        rises = [hold + 10e-9 + index * 15e-9 for index in range(10)]
        for index, instant in enumerate(time):
            if any(rise <= instant < rise + 5e-9 for rise in rises):
                record["xdut.strobe"][index] = 1.2
            if rises[-1] - 10e-9 <= instant < rises[-1] + 5e-9:
                record["xdut.top"][index] = 0.65 + (code | 1) * lsb - level
    names = ["time", "vsrc", "hold", "drdy", "xdut.top", "xdut.strobe", *bit_names()]
    rows = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row)
                                for row in zip(*(record[name] for name in names))]
    (tmp_path / "dc.txt").write_text("\n".join(rows) + "\n")

    # the array deck's figures leave no charge on the top node
    figures = ("unit_ff = 2.13\\ntop_ff = 2400\\ntop_before_v = 0.65\\nplate_before_v = 0.4\\n"
               "top_final_v = 0.65\\nmsb_final_v = 0.8\\nrest_final_v = 0\\n"
               "offset_mv = 0\\nvn_mv_rms = 0.2\\niavdd_ua = 63.5\\nivref_ua = 1.4\\nidvdd_ua = 0.09\\nivcm_ua = -0.01\\n")
    corner(tmp_path, monkeypatch,
           f"#!/bin/sh\nprintf '{figures}'\nprintf 'time v(rtg)\\n0.1 900\\n0.7 1500\\n' > rtg.txt\n"
           f"[ \"$2\" = dc.sp ] && cp {tmp_path / 'dc.txt'} dc.txt\nexit 0\n")
    assert dc_bench.main([]) == 0
    printed = capsys.readouterr().out
    assert "code_error_lsb = 1.2667" in printed
    assert "iavdd_ua = 63.5000" in printed
    assert "ivcm_ua = -0.0100" in printed
    assert "agree_lsb = 1" in printed
    assert "injection_fc = " in printed
    injection = float(printed.split("injection_fc = ")[1].split()[0])
    assert abs(injection) < 0.01
    assert "top_error_lsb = 0.0000" in printed
    # the model's top node is attenuated by 1024 units of 2.13 fF in 2400 fF, the record's is not
    attenuation = 1024 * 2.13 / 2400
    expected = max((1 - attenuation) * abs((code | 1) - level / lsb)
                   for _, level, _, code in conversions)
    agreement = float(printed.split("top_error_agree_lsb = ")[1].split()[0])
    assert agreement == pytest.approx(expected, abs=2e-4)
