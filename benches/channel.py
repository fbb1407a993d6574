# ----------------------------------------------------------------------------
# channel.py   trace insertion loss and far-end coupling at 4 GHz
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from spice import Corner, Deck, SimulationError, cpu_minutes, run  # noqa: E402

FREQUENCY = 4e9

# Each source gives 2 V behind 50 ohm, so the far-end voltage equals S21 and
# vdb of a far end reads in dB of S21 directly. Every end is held at 50 ohm.
# The package trace is not scaled with the corner, so no element here reads
# rscale or cscale.
COPIES = """
* Victim driven
Vvictim  victim_source 0 dc 0 ac 2
Rvictim  victim_source victim_n2 50
Rvn1     victim_n1 0 50
Rvn3     victim_n3 0 50
Rvf1     victim_f1 0 50
Rvf2     victim_f2 0 50
Rvf3     victim_f3 0 50
Xvictim  victim_n1 victim_n2 victim_n3 victim_f1 victim_f2 victim_f3 0 trace3

* Neighbour 1 driven
Vfirst   first_source 0 dc 0 ac 2
Rfirst   first_source first_n1 50
Rfn2     first_n2 0 50
Rfn3     first_n3 0 50
Rff1     first_f1 0 50
Rff2     first_f2 0 50
Rff3     first_f3 0 50
Xfirst   first_n1 first_n2 first_n3 first_f1 first_f2 first_f3 0 trace3

* Neighbour 3 driven
Vthird   third_source 0 dc 0 ac 2
Rthird   third_source third_n3 50
Rtn1     third_n1 0 50
Rtn2     third_n2 0 50
Rtf1     third_f1 0 50
Rtf2     third_f2 0 50
Rtf3     third_f3 0 50
Xthird   third_n1 third_n2 third_n3 third_f1 third_f2 third_f3 0 trace3

* ngspice saves no AC data after a .meas on vdb unless the nodes are saved
.save v(victim_f2) v(first_f2) v(third_f2)
.ac dec 100 10meg 40g
.meas ac s21_db   find vdb(victim_f2) at={frequency:g}
.meas ac fext1_db find vdb(first_f2)  at={frequency:g}
.meas ac fext3_db find vdb(third_f2)  at={frequency:g}
"""


def main():
    corner = Corner.from_environment()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/work/channel"))
    deck = Deck("channel", COPIES.format(frequency=FREQUENCY), measures=("s21_db", "fext1_db", "fext3_db"),
                includes=("channel/trace3.sp",))
    found = run(deck, corner, folder).measures

    # Loss as a positive figure, coupling of each neighbour under one name
    print(f"loss_db = {-found['s21_db']:.6g}")
    print(f"fext_db = {found['fext1_db']:.6g}")
    print(f"fext_db = {found['fext3_db']:.6g}")
    print(f"cpu_minutes = {cpu_minutes():.3g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OSError) as error:
        print(f"channel bench failed: {error}", file=sys.stderr)
        sys.exit(1)
