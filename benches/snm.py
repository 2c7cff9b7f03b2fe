import sys
from pathlib import Path

# signoff starts the bench as a script from the project root, so the package is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keirow import spice  # noqa: E402
from keirow.spice import bench  # noqa: E402
from keirow.measure import MonostableError, butterfly_snm, read_table  # noqa: E402

STEP = 0.002

# The loop is broken by a source on one storage node at a time. The idle source stays
# connected through 1e15 ohm, which leaks femtoamperes against the cell's picoamperes,
# so both sweeps run on the same instance and keep the sample's mismatch.
DECK = """
* CELL
xc wwl rwl wbl wblb rbl rblb vdd 0 vgnd bitcell

* SUPPLIES AND BITLINES
vsupply vdd 0 {{vdd}}
vwbl wbl 0 {{vdd}}
vwblb wblb 0 {{vdd}}
vrbl rbl 0 {{vdd}}
vrblb rblb 0 {{vdd}}
rvgnd vgnd 0 10

* WORDLINES
vwwl wwl_drive 0 0
rwwl wwl_drive wwl 1k
vrwl rwl_drive 0 0
rrwl rwl_drive rwl 1k

* LOOP BREAK
vq force_q 0 0
rq force_q xc.q 1e-3
vqb force_qb 0 0
rqb force_qb xc.qb 1e15

.control
set wr_singlescale
set wr_vecnames

op
print v(vdd)

dc vq 0 {vdd} {step}
wrdata hold_q.txt v(xc.qb)
alter rq = 1e15
alter rqb = 1e-3
dc vqb 0 {vdd} {step}
wrdata hold_qb.txt v(xc.q)

alter vrwl dc = {vdd}
dc vqb 0 {vdd} {step}
wrdata read_qb.txt v(xc.q)
alter rqb = 1e15
alter rq = 1e-3
dc vq 0 {vdd} {step}
wrdata read_q.txt v(xc.qb)
.endc
"""


def butterfly(corner, name):
    forced_q = read_table(corner.folder / f"{name}_q.txt")
    forced_qb = read_table(corner.folder / f"{name}_qb.txt")
    return butterfly_snm(forced_q["v-sweep"], forced_q["v(xc.qb)"],
                         forced_qb["v-sweep"], forced_qb["v(xc.q)"])


def main():
    corner = spice.Corner()
    log = spice.run(corner, "snm", DECK.format(vdd=f"{corner.vdd:g}", step=STEP))

    # The sweeps are written with the run's own supply, so the deck's {vdd} must agree.
    supply = spice.values(log, "v(vdd)")["v(vdd)"]
    if abs(supply - corner.vdd) > 1e-6:
        raise spice.SimulationError(f"deck supply {supply:g} V differs from the run's {corner.vdd:g} V")

    hold = butterfly(corner, "hold")

    # A cell that loses its state while read has no read lobe, so its read SNM is zero.
    # The figure is still printed, because a bench that stops would hide the failure as a crash.
    try:
        read = butterfly(corner, "read")
    except MonostableError:
        print("snm: read butterfly is monostable", file=sys.stderr)
        read = 0.0
    print(f"hold_mv = {hold * 1e3:.2f}")
    print(f"read_mv = {read * 1e3:.2f}")
    print(f"read_ratio_pct = {100 * read / hold:.2f}")


if __name__ == "__main__":
    bench("snm", main)
