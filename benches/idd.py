"""idd bench (row idd_ma): the whole filter's supply current at the corner, clocked, from a transient.

The whole filter (benches/filter.py: the sign-off netlist with the extracted integ, its parallel fingers merged,
and the whole-filter solver set), reset released at 10 us, no input, narrow range, 120 clock periods (30 us);
the supply current through vmeas (vdd to the filter's vdd pin; iref's 10 uA comes from its own source) is
averaged, time-weighted, over the last 40 periods (20 to 30 us), after vcm and the common modes have settled.

    idd_ma   mean supply current, mA
"""

from run import YIELD, folder, ngspice
import filter as whole
from model import measure

PERIODS = 120
WINDOW = 40


def main():
    work = folder()
    (work / "idd.sp").write_text(whole.deck("supply current, clocked, no input", "idd.txt", PERIODS,
                                            vectors=("i(vmeas)",), sampled=False))
    ngspice(work / "idd.sp", nice=YIELD)
    t, (i,) = measure.read_wrdata(work / "idd.txt", 1)
    idd = measure.mean_between(t, i, (PERIODS - WINDOW) * whole.T, PERIODS * whole.T)
    print(f"idd_ma = {idd * 1e3:.4f}")


if __name__ == "__main__":
    main()
