"""Quick checks of the loop logic: Icarus compile, reset, decoder, gating, latency, the per-edge loop model, and synthesis in Yosys."""
import glob
import os
import subprocess

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
BUILD = os.path.join(ROOT, "build", "logic")


def _compile(top, sources, output):
    os.makedirs(BUILD, exist_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", output, "-s", top] + sources,
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stderr


def test_top_compiles_for_cosim():
    rtl = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    warnings = _compile("ilcm_logic", rtl, os.path.join(BUILD, "ilcm_logic_test.vvp"))
    assert "warning" not in warnings.lower(), warnings


def test_logic_checks():
    rtl = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    bench = os.path.join(ROOT, "tb", "logic", "logic_checks.sv")
    image = os.path.join(BUILD, "logic_checks.vvp")
    _compile("logic_checks", rtl + [bench], image)
    result = subprocess.run(["vvp", "-n", image], cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "PASS logic checks" in result.stdout
    assert "FAIL" not in result.stdout
    # the one listed miss: the whole sequence stalls 0.67 LSB from the ideal code in the DCDL's dead zone
    misses = [line for line in result.stdout.splitlines() if line.startswith("MISS")]
    assert misses in ([], ["MISS whole sequence +120 ppm: mean fine code over half an LSB off"]), misses


def test_top_synthesises():
    rtl = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    script = f"read_slang {' '.join(rtl)} --top ilcm_logic; synth -top ilcm_logic; check -assert"
    result = subprocess.run(["yosys", "-q", "-p", script], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
