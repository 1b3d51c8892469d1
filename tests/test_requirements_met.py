"""Set-up check of the Python packages"""

import importlib.util
import pathlib
import subprocess
import sys

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "requirements_met.py"


def checker():
    spec = importlib.util.spec_from_file_location("requirements_met", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_present_and_missing_packages():
    met = checker()
    assert met.missing(["pytest\n", "nokit_package\n", "numpy\n"]) == ["nokit_package"]
    assert met.missing(["pytest\n", "numpy\n"]) == []


def test_distribution_with_another_module_name():
    met = checker()
    assert met.missing(["pillow\n", "Pillow\n"]) == []


def test_versions_comments_and_blank_lines():
    met = checker()
    lines = ["# tools\n", "\n", "numpy>=1.20\n", "pytest == 7.0 ; python_version > '3'\n", "nokit-package[extra]\n"]
    assert met.missing(lines) == ["nokit-package"]


def test_exit_status(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("pytest\n")
    bad = tmp_path / "bad.txt"
    bad.write_text("pytest\nnokit_package\n")

    def status(*arguments):
        return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True).returncode

    assert status(str(good)) == 0
    assert status(str(bad)) == 1
    assert status(str(tmp_path / "absent.txt")) == 2
    assert status() == 2
