import os
import subprocess
import sys

import pytest

from wimbex_host.__main__ import main

# Ideal records at beta 1.8
FORCED = ["011101100101001", "100010011010110"]
LOW_POINT = "-0.57:000000111000110"
HIGH_POINT = "+0.55:111110010110100"
HOST = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "host")


def test_negative_point_decodes(capsys):
    assert main(FORCED + [LOW_POINT, HIGH_POINT]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "-0.5700 V  code 26" in lines
    assert "+0.5500 V  code 981" in lines


def test_negative_point_from_the_command_line():
    environment = dict(os.environ, PYTHONPATH=HOST)
    result = subprocess.run([sys.executable, "-m", "wimbex_host"] + FORCED + [LOW_POINT], env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "-0.5700 V  code 26" in result.stdout


def test_separator_still_accepted(capsys):
    assert main(FORCED + ["--", LOW_POINT]) == 0
    assert "-0.5700 V  code 26" in capsys.readouterr().out


@pytest.mark.parametrize("point", ["-0.57", "-0.57000000111000110", "-0.57:0000001110001x0", "-0.57:00000011100011",
                                   "low:000000111000110"])
def test_garbled_point_fails(point, capsys):
    assert main(FORCED + [point]) != 0
    assert "wimbex_host:" in capsys.readouterr().err


def test_garbled_estimation_record_fails(capsys):
    assert main(["01110110010100", FORCED[1], LOW_POINT]) != 0
    assert "short record" in capsys.readouterr().err


@pytest.mark.parametrize("flag", ["-h", "--help"])
def test_help_still_prints(flag, capsys):
    with pytest.raises(SystemExit) as stop:
        main([flag])
    assert stop.value.code == 0
    text = capsys.readouterr().out
    assert text.startswith("usage: wimbex_host")
    assert "VOLT:RECORD" in text
    assert "-0.57:" in text
