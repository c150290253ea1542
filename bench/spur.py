"""Spur bench: one sample's pump at the landing extremes, then the model's worst fractional spur.

The oscillator, the PFD's reset pulse and the filter's loading come from the committed tt fit,
because this bench simulates only the pump, its bias and the filter.
"""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "bench"))

import spicerun  # noqa: E402
from model import fit, spur  # noqa: E402
from model.loop import LoopParameters  # noqa: E402
from spicerun import SpiceError  # noqa: E402

PARAMETERS = ROOT / "model" / "params_tt.txt"
CHANNELS_HZ = (1710.2e6, 1747.4e6, 1784.8e6)
VMID = re.compile(r"^bias vmid (\S+)$", re.M)


def corner_from_environment(name):
    inputs = spicerun.corner_inputs(name, ROOT / "build" / "model" / f"spur_{name}")
    return fit.Corner(inputs.name, inputs.vdd, inputs.header, inputs.cells, inputs.folder)


def search_code(curves, vmid, target_hz):
    return min(range(16), key=lambda code: abs(curves.frequency(code, vmid) - target_hz))


def landing_extremes(curves, vmid, vdd):
    """Lowest and highest vctrl of the landings: half a band step and one count from each chosen
    code's vmid frequency."""
    low, high = fit.COMPLIANCE_V, vdd - fit.COMPLIANCE_V
    controls = []
    for channel in CHANNELS_HZ:
        code = search_code(curves, vmid, channel)
        if code in (0, 15):
            raise fit.FitError(f"{channel / 1e6:.1f} MHz falls on the end code {code}")
        step = (curves.frequency(code - 1, vmid) - curves.frequency(code + 1, vmid)) / 2
        reach = step / 2 + channel / fit.WINDOW_CYCLES
        for side in (1, -1):
            vctrl = curves.control_for(code, curves.frequency(code, vmid) + side * reach, low, high)
            if vctrl is None:
                raise fit.FitError(f"a landing near {channel / 1e6:.1f} MHz leaves the compliance")
            controls.append(vctrl)
    return min(controls), max(controls)


def main(argv=None):
    parser = argparse.ArgumentParser(description="spur bench, one sample")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    corner = corner_from_environment(args.corner)
    corner.folder.mkdir(parents=True, exist_ok=True)

    try:
        values = fit.read_parameters(PARAMETERS)
        curves = fit.Curves(values)
        low, high = landing_extremes(curves, values["vmid_v"], values["vdd_v"])
        icp = fit.code_levels(fit.ICP_CODE, corner.vdd, "ICP")
        log = fit.run_deck(corner, "model_pump.sp", "pump",
                           dict(icp, PUMP_POINTS=f"{low:.4f} {high:.4f}",
                                FILTER_WAVE=corner.folder / "filter.txt"))
        pump = fit.pump_points(log)
        frequency, voltages = fit.read_filter_wave(corner.folder / "filter.txt")
        ladder = fit.fit_filter(frequency, *voltages)
        vmid = VMID.search(log)
        if not vmid:
            raise fit.FitError("the pump run gave no vmid")
        print(f"sample seed {os.environ.get('SIGNOFF_SEED', 'none')}, vmid {float(vmid.group(1)):.4f} V")
        for vctrl, up, dn, sink in pump:
            print(f"pump at {vctrl:.3f} V (landing extreme): up {up * 1e6:.3f} uA, "
                  f"dn {dn * 1e6:.3f} uA, sink {sink * 1e6:.3f} uA, "
                  f"mismatch {100 * (up - dn) / dn:+.2f} %")

        program = spur.compile_sequence(corner.folder)
        worst = (-float("inf"), "")
        for channel in spur.CHANNELS_HZ:
            code = search_code(curves, values["vmid_v"], channel)
            vctrl = curves.control_for(code, channel, fit.COMPLIANCE_V,
                                       values["vdd_v"] - fit.COMPLIANCE_V)
            if vctrl is None:
                raise fit.FitError(f"{channel / 1e6:.1f} MHz lies outside code {code}'s reach")
            for extreme_v, up, dn, sink in pump:
                # this sample's ladder; C3 keeps the tt fit's varactor and wire load
                params = LoopParameters(kvco_hz_per_v=curves.gain(code, vctrl), icp_a=(up + dn) / 2,
                                        r1_ohm=ladder["r1_ohm"], c1_f=ladder["c1_f"],
                                        c2_f=ladder["c2_f"], r3_ohm=ladder["r3_ohm"],
                                        c3_f=values["c3_f"], ratio=channel / values["ref_hz"],
                                        ref_hz=values["ref_hz"])
                level, offset = spur.channel_spur(params, spur.Pump(up, dn, sink, values["reset_s"]),
                                                  program, channel)
                print(f"{channel / 1e6:.1f} MHz, pump at {extreme_v:.2f} V: {level:.1f} dBc "
                      f"at {offset / 1e3:.0f} kHz")
                worst = max(worst, (level, f"{channel / 1e6:.1f} MHz, pump at {extreme_v:.2f} V"))
    except (SpiceError, fit.FitError, spur.SpurError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        return 1

    print(f"worst fractional spur (model, this sample's pump) at {worst[1]}:")
    print(f"spur_dbc = {worst[0]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
