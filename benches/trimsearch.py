"""Sixteen-code centre search in one ngspice run"""

import sys

import spicedeck

sys.path.insert(0, str(spicedeck.ROOT))
from mimbiq_meas import best_code  # noqa: E402

TARGET_HZ = 2.00e6
SWEEP_START_HZ = 1.0e6
SWEEP_STOP_HZ = 3.4e6
SWEEP = f"ac lin 4801 {SWEEP_START_HZ:g} {SWEEP_STOP_HZ:g}"

CONTROL = f"""set num_threads=1
save vin bp
let code_index = 0
while code_index < 16
  alterparam code = $&code_index
  reset
  {SWEEP}
  let hbp = abs(v(bp)/v(vin))
  meas ac peak max hbp
  let slope = deriv(hbp)
  meas ac f0 when slope=0 fall=1
  echo "f0_code$&code_index = $&f0"
  setplot const
  let code_index = code_index + 1
end
"""


def search():
    """Return the centre of each code and the code nearest 2.00 MHz."""
    deck = spicedeck.write_deck("trim_search", {"code": 8, "test_at": 1, "vdd_start": 1}, spicedeck.DUT, CONTROL)
    figures = spicedeck.run(deck, [f"f0_code{code}" for code in range(16)])
    centres = {code: figures[f"f0_code{code}"] for code in range(16)}
    errors = {}
    for code, centre in centres.items():
        print(f"code {code:2d}: {centre / 1e6:.4f} MHz", file=sys.stderr)
        if SWEEP_START_HZ < centre < SWEEP_STOP_HZ:
            errors[code] = 100.0 * (centre - TARGET_HZ) / TARGET_HZ
    if 8 not in errors:
        raise spicedeck.BenchError("the mid-code centre lies outside the sweep")
    code, error = best_code(errors)
    return centres, errors, code, error
