"""idd bench (row idd_ma): the whole filter's supply current at the corner, clocked, from a transient.

The whole filter (benches/filter.py: the sign-off netlist with the extracted integ, its parallel fingers merged,
and the whole-filter solver set), reset released at 10 us, no input, narrow range, 80 clock periods (20 us);
the supply current through vmeas (vdd to the filter's vdd pin; iref's 10 uA comes from its own source) is
averaged, time-weighted, over the last 20 periods (15 to 20 us), after vcm and the common modes have settled.
The common modes settle in reset (startup_rst_us is 0), so the mean is steady from the release on: over periods
42 to 50, 50 to 60, 60 to 80 and 80 to 120 of a 120-period run it was 1.6325, 1.6319, 1.6320 and 1.6332 mA
(idd, extracted, `signoff sim signoff/bpf260.toml idd --corner tt` of 2026-12-25 12:11, 120 periods): the run
is as long as that needs and no longer, since the planted fault bias_master_ratio reruns it.

    idd_ma   mean supply current, mA
"""

from run import YIELD, folder, ngspice
import filter as whole
from model import measure

PERIODS = 80
WINDOW = 20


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
