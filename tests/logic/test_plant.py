"""Logic bench's plant against known answers"""
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
CHECKS = ["dco_table_tt", "window_ppm_fast", "dco_tap_gain", "dco_tap_low", "dco_tap_over",
          "window_ppm_slow", "monitor_count", "divider_odd_m", "detector_early", "detector_late",
          "supply_kv", "reference_filter", "supply_fast", "supply_bias", "hop_up_kick",
          "hop_down_kick"]


# Build the plant around a stand-in whose outputs the bus sets, and run its checks
def test_plant_known_answers(tmp_path):
    build = subprocess.run(
        ["verilator", "--cc", "--exe", "--build", "-j", "2", "-Wno-fatal", "-Mdir", str(tmp_path),
         "--top-module", "lartic_ctrl", str(HERE / "stand_ctrl.sv"), str(HERE / "plant_check.cpp"),
         "-CFLAGS", f"-I{ROOT / 'benches/logic'} -I{ROOT / 'tests/rtl'}", "-o", "plant_check"],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stdout[-2000:] + build.stderr[-2000:]
    run = subprocess.run([str(tmp_path / "plant_check")], capture_output=True, text=True)
    print(run.stdout)
    passed = [x.split(":")[0][5:] for x in run.stdout.splitlines() if x.startswith("PASS ")]
    assert run.returncode == 0
    assert passed == CHECKS
