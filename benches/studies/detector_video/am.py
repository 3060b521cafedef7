"""The video bench's bandwidth of detector 1 against an AM transient, on any netlist of the quad."""
import argparse
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "tests"))

from test_detector_small_signal import BENCHES, CARRIER, CASES, CORNERS, simulate, single  # noqa: E402

LOW_HZ = 1e6
# A run of 1.1 us on the extracted quad takes about 15 minutes of one core
TIMEOUT_S = 7200


def compare(out, corner, netlist):
    """Bandwidths, the bench's ratio of the two drops and the transient's ratio of the two amplitudes."""
    bandwidths = simulate(out / "video", BENCHES / "video.sp", corner, netlist, timeout=TIMEOUT_S)["bw_mhz"]
    if len(bandwidths) != 4:
        raise RuntimeError(f"the video bench printed {len(bandwidths)} bandwidths, not 4")
    high = CARRIER / round(CARRIER / (bandwidths[0] * 1e6))
    probe = ["setplot ac1", f"meas ac drop_low find drop at = {LOW_HZ!r}",
             f"meas ac drop_high find drop at = {high!r}",
             'echo "small_drop_low_db = $&drop_low"', 'echo "small_drop_high_db = $&drop_high"']
    drops = single({name: values for name, values in simulate(
        out / "probe", BENCHES / "video.sp", corner, netlist, before_end=probe, timeout=TIMEOUT_S).items() if name.startswith("small_")})
    if set(drops) != {"small_drop_low_db", "small_drop_high_db"}:
        raise RuntimeError(f"the probe printed {sorted(drops)}")
    amplitudes = []
    for frequency, periods in ((LOW_HZ, 1), (high, 2)):
        params = {"power_dbm": -30, "depth": 0.5, "fm": repr(frequency), "settle": "100n", "periods": periods}
        figures = single(simulate(out / f"am_{frequency:.0f}", CASES / "small_am.sp", corner, netlist, params, timeout=TIMEOUT_S))
        if "am_amplitude_v" not in figures:
            raise RuntimeError(f"no AM amplitude at {frequency:.0f} Hz")
        amplitudes.append(figures["am_amplitude_v"])
    bench = 10 ** ((drops["small_drop_high_db"] - drops["small_drop_low_db"]) / 20)
    transient = amplitudes[1] / amplitudes[0]
    return {"corner": corner["name"], "netlist": str(netlist), "bw_mhz": bandwidths, "high_hz": high,
            "drops_db": drops, "amplitudes_v": amplitudes, "bench_ratio": bench, "transient_ratio": transient,
            "difference_db": 20 * math.log10(transient / bench)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out", nargs="?", type=Path, default=ROOT / "build" / "studies" / "detector_video")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "extracted" / "detector_quad.spice")
    args = parser.parse_args(argv)
    corners = [corner for corner in CORNERS if corner["name"] == args.corner]
    if len(corners) != 1:
        parser.error(f"no corner {args.corner} in signoff/detector_quad.limits.toml")
    if not args.netlist.is_file():
        parser.error(f"{args.netlist} is missing")
    args.out.mkdir(parents=True, exist_ok=True)
    result = compare(args.out / args.corner, corners[0], args.netlist.resolve())
    line = json.dumps(result)
    (args.out / f"am_{args.corner}.json").write_text(line + "\n")
    print(line)


if __name__ == "__main__":
    main()
