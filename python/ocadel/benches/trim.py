"""Trim bench."""
from ..trim_search import trim_search


def bench_trim(sim):
    sweep = bool(sim.parameter("sweep", 0))
    results = {mode: trim_search(sim, mode, sweep) for mode in (1, 0)}
    for mode, name in ((1, "40k"), (0, "10k")):
        print(f"trim_code_{name} = {results[mode].code}")
        print(f"residual_{name}_pct = {100 * results[mode].residual:.3f}")
    print(f"residual_pct = {100 * max(result.residual for result in results.values()):.3f}")
