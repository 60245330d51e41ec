"""Supply current bench"""

import trimsearch
import spicedeck

CONTROL = """set num_threads=1
save vdd#branch
tran 20n 40u
meas tran supply_a avg i(Vdd) from=30u to=40u
let supply_ma = -1000*supply_a
echo "supply_ma = $&supply_ma"
"""


def bench():
    _, _, code, _ = trimsearch.search()
    print(f"code = {code}")
    deck = spicedeck.write_deck(
        "power", {"code": code, "test_at": 1, "vdd_start": 0}, trimsearch.DUT, CONTROL
    )
    figures = spicedeck.run(deck, ["supply_ma"])
    print(f"supply_ma = {figures['supply_ma']:.4f}")


spicedeck.main(bench)
