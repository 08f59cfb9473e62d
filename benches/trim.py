#!/usr/bin/env python3
"""Trim search at 27 C, then f0 of every band at -40, 27 and 85 C at the chosen code.

Runs as a command bench: each evaluation is one ngspice run with the corner's header and netlist, so every
run of one sample draws the same mismatch (same seed, same devices).
"""

import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import staging  # noqa: E402
from measure import MeasureError, response, wrdata  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
NOMINAL_HZ = (4e6, 6e6, 8e6, 12e6)
TEMPERATURES = (-40, 27, 85)
BANDS = range(4)
CALIBRATION_CODE = 16
CODES = range(32)
STEP = 1.021     # string ratio per code, from the tap table; the proxy checks the codes around the pick
HIERARCHY = ("cells/channel.spice", "cells/bias_loop.spice", "cells/section_a.spice", "cells/section_b.spice",
             "cells/cccii_bank.spice")

# Newton fails on the channel from a handful of node sets, so the channel's operating points are found in
# stages (benches/staging.py); the proxy's is a transient.
PROXY_OPTRAN = "optran 0 0 0 100n 20u 0"


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines() if line.strip().lower().startswith("error")]
    if result.returncode != 0 or failed:
        raise SystemExit(f"trim: ngspice failed in {name}; see {name}.log")
    return log


def channel_deck(code, temperature, name):
    """The channel's AC deck at one code and temperature, without the run's header, for the staging."""
    includes = "\n".join(f".include {ROOT / path}" for path in HIERARCHY)
    return f"""* trim evaluation, code {code}, {temperature} C
.include {ROOT / 'benches/lib/channel_drive.spi'}
vsig sig 0 dc 0 ac 1
{includes}
.temp {temperature}
.control
* from a fifth of the band's nominal f0 to 2.5 times it: the -3 dB edges of every band lie inside at every
* corner and temperature, down to f0 67 % low at slow_cold and 85 C, and an edge outside fails the search
compose nominal values 4e6 6e6 8e6 12e6
foreach b 0 1 2 3
  alterparam band = $b
  reset
  let f_start = nominal[$b]/5
  let f_stop = nominal[$b]*2.5
  ac dec 200 $&f_start $&f_stop
  let gain = db((v(out_p)-v(out_n))/(v(in_p)-v(in_n)))
  wrdata {name}_band{{$b}}.txt gain
end
.endc
.end
"""


def with_code(lines, code):
    """The deck's lines with its .param trim_code set to code."""
    result = [re.sub(r"(?i)(\btrim_code\s*=\s*)\d+", rf"\g<1>{code}", line) if line.lower().startswith(".param")
              else line for line in lines]
    if not any(re.search(rf"(?i)\btrim_code\s*=\s*{code}\b", line) for line in result if line.lower().startswith(".param")):
        raise SystemExit("trim: the deck has no .param trim_code to set")
    return result


def channel_f0(folder, code, temperature, seeds=None):
    """f0 of the four bands at one code and temperature, in Hz, and each band's node sets.

    seeds: node sets of an earlier evaluation in this run, from which the staging's held ops start.
    """
    name = f"code{code}_t{temperature}".replace("-", "m")
    deck = folder / f"{name}_deck.sp"
    deck.write_text(channel_deck(code, temperature, name))
    lines, control = staging.split_deck(deck)
    lines = with_code(lines, code)
    lines, nodesets = staging.stage_nodesets(folder, lines, BANDS, seeds)
    for band in BANDS:
        path = staging.write_deck(folder, f"{name}_b{band}", f"trim evaluation, code {code}, {temperature} C, band {band}",
                                  staging.with_band(lines, band) + nodesets[band], staging.unrolled(control, band))
        staging.simulate(folder, path)
    f0 = []
    for band in BANDS:
        sweep = wrdata.read(folder / f"{name}_band{band}.txt")
        f0.append(response.centre_frequency(sweep["frequency"], sweep["gain"]))
    return f0, nodesets


def proxy_deck(codes):
    """Bias loop with one unit slice on its lines; the unit gm at each code from one operating point."""
    steps = "\n".join(f"""alterparam trim_code = {code}
reset
{PROXY_OPTRAN}
ac lin 1 1k 1k
let gm = -real(i(vxu))
print gm""" for code in codes)
    return f"""* trim proxy: unit gm against the code
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.param trim_code=16
vdd vdd 0 {{vdd}}
vss vss 0 0
vt4 t4 0 {{vdd*floor(trim_code/16)}}
vt3 t3 0 {{vdd*(floor(trim_code/8)-2*floor(trim_code/16))}}
vt2 t2 0 {{vdd*(floor(trim_code/4)-2*floor(trim_code/8))}}
vt1 t1 0 {{vdd*(floor(trim_code/2)-2*floor(trim_code/4))}}
vt0 t0 0 {{vdd*(trim_code-2*floor(trim_code/2))}}
xbias vbn vbp vcm t4 t3 t2 t1 t0 vdd vss bias_loop
cvbn vbn vss 20p
xcas vbn vbp vcm vcasn vcasp vdd vss cascode_bias
xunit vcm xu zu vbn vbp vcasn vcasp vcmfb vdd vdd vss cccii units=1 zratio=1
exu xu0 0 vol='v(vcm)'
vxu xu xu0 dc 0 ac 1
ezu zu 0 vol='v(vcm)'
vcf vcmfb 0 0.4
.nodeset v(vbn)=0.34 v(vbp)=0.675 v(vcm)=0.6 v(xbias.xcore.x)=0.565 v(xbias.xcore.tap)=0.565
.include {ROOT / 'cells/bias_loop.spice'}
.temp 27
.control
set num_threads=1
{steps}
.endc
.end
"""


def proxy_gm(folder, codes):
    """Unit gm at the given codes at 27 C, in S."""
    log = run(folder, "proxy", proxy_deck(codes))
    values = [float(value) for value in re.findall(r"^gm = (\S+)", log, re.M)]
    if len(values) != len(codes) or min(values) <= 0:
        raise SystemExit(f"trim: the proxy gave {len(values)} positive unit gm values for {len(codes)} codes; see proxy.log")
    return dict(zip(codes, values))


def tap_offsets():
    """The band controller's tap offset of each band, read from its source, which the channel decks copy."""
    offsets = staging.tap_offsets()
    return [offsets[band] for band in BANDS]


def tap(code, band, offsets):
    """The string's tap in one band at a code on the trim pins."""
    return min(code + offsets[band], CODES[-1])


def worst_error(calibration, scales):
    return max(abs(f0 * scale / nominal - 1) for f0, scale, nominal in zip(calibration, scales, NOMINAL_HZ))


def choose(folder, calibration):
    """Code with the smallest worst-band f0 error, f0 scaled from the calibration code by the unit gm.

    Each band runs at its own tap, the code plus the band's offset. The tap table places the pick; the proxy
    then measures the unit gm at every band's tap at the calibration code and at the pick and its
    neighbours, and the pick is made again on the measured gm.
    """
    offsets = tap_offsets()

    def table_scales(code):
        return [STEP ** (tap(CALIBRATION_CODE, band, offsets) - tap(code, band, offsets)) for band in BANDS]

    table = min(CODES, key=lambda code: worst_error(calibration, table_scales(code)))
    codes = sorted({code for code in range(table - 2, table + 3) if code in CODES})
    taps = sorted({tap(code, band, offsets) for code in [CALIBRATION_CODE, *codes] for band in BANDS})
    gm = proxy_gm(folder, taps)
    errors = {code: worst_error(calibration, [gm[tap(code, band, offsets)] / gm[tap(CALIBRATION_CODE, band, offsets)]
                                              for band in BANDS])
              for code in codes}
    return min(codes, key=errors.get), errors


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        calibration, seeds = channel_f0(folder, CALIBRATION_CODE, 27)
        code, errors = choose(folder, calibration)
        print(f"trim_code = {code}")
        print(f"predicted_worst_error_pct = {100 * errors[code]:.3f}")
        if code in (CODES[0], CODES[-1]):
            print(f"trim: the search ended on code {code}, the end of the range, so f0 may lie outside it")
        for temperature in TEMPERATURES:
            measured = (calibration if (code, temperature) == (CALIBRATION_CODE, 27)
                        else channel_f0(folder, code, temperature, seeds)[0])
            for f0, nominal in zip(measured, NOMINAL_HZ):
                error = response.f0_error_pct(f0, nominal)
                print(f"f0_error_pct = {abs(error):.3f}")
                print(f"f0_signed_error_pct = {error:.3f}")
    except MeasureError as error:
        raise SystemExit(f"trim: {error}")


if __name__ == "__main__":
    main()
