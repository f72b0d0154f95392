"""Writes the startup post's test waveforms, in ngspice's wrdata layout."""
from pathlib import Path

import numpy as np

VDD = 3.3
DESIGN = {"ib_tia": 1e-6, "ib_rst": 0.25e-6, "ib_folo": 0.5e-6, "ib_folz": 0.5e-6, "ib_core": 1.25e-6}
COLUMNS = ["supply", "enable", *DESIGN, "fast_path"]
EDGE = 20e-6
RAMP = 1e-3
# VDD current of each block in the ramp run, A, before any bump
SUPPLY = {"idd_bias": 4e-6, "idd_tia": 8e-6, "idd_rst": 1e-6, "idd_core": 10e-6, "idd_folo": 3e-6,
          "idd_folz": 3e-6}
SUPPLY_COLUMNS = ["idd", *SUPPLY]
SPIKE = (0.8e-3, 3e-9, 150e-6)


def grid(stop, events):
    """20 us steps, and 0.5 us steps for 10 us either side of each event."""
    fine = [np.arange(event - 10e-6, event + 10e-6, 0.5e-6) for event in events]
    points = np.concatenate([np.arange(0, stop, 20e-6), [stop], *fine])
    return np.unique(np.round(points[(points >= 0) & (points <= stop)], 12))


def rise(t, design, begin, settled):
    """Exponential rise from begin that enters the 5% band exactly at settled."""
    tau = (settled - begin) / np.log(20)
    return design * (1 - np.exp(-np.clip(t - begin, 0, None) / tau))


def en_case(stop=2.2e-3, core_settled=60e-6, begin=EDGE, release=1.2e-3):
    t = grid(stop, [EDGE, begin, core_settled, release])
    columns = {"supply": np.full_like(t, VDD), "enable": np.interp(t, [0, EDGE, EDGE + 0.1e-6], [0, 0, VDD]),
               "fast_path": np.where((t > EDGE) & (t < release), VDD, 0.0)}
    for name, design in DESIGN.items():
        settled = core_settled if name == "ib_core" else begin + 6e-6
        columns[name] = -rise(t, design, begin, settled)
    columns["ib_core"] *= -1
    return t, columns


def ramp_case(stop=3e-3, begin=0.9e-3, core_settled=975e-6, release=1.5e-3, bumps=(("idd_tia", 1.2e-3, 40e-6),)):
    """bumps: (block, time, height) triangles 100 us either side, on the 20 us grid."""
    spike, width, height = SPIKE
    t = grid(stop, [0.95 * RAMP, begin, core_settled, release, *(at for _, at, _ in bumps)])
    t = np.unique(np.concatenate([t, [spike, spike + width / 2, spike + width]]))
    supply = VDD * np.clip(t / RAMP, 0, 1)
    columns = {"supply": supply, "enable": supply.copy(),
               "fast_path": np.where((t > 0.2 * RAMP) & (t < release), supply, 0.0)}
    for name, design in DESIGN.items():
        settled = core_settled if name == "ib_core" else begin + 6e-6
        columns[name] = -rise(t, design, begin, settled)
    columns["ib_core"] *= -1

    # supply currents: constant, a triangle per bump, and a 3 ns spike in restore
    for name, current in SUPPLY.items():
        columns[name] = np.full_like(t, current)
    for name, at, bump in bumps:
        columns[name] += bump * np.clip(1 - np.abs(t - at) / 100e-6, 0, None)
    columns["idd_rst"] += np.interp(t, [spike, spike + width / 2, spike + width], [0, height, 0], left=0, right=0)
    columns["idd"] = sum(columns[name] for name in SUPPLY)
    return t, columns


def write(path, t, columns, supply=True):
    names = COLUMNS + (SUPPLY_COLUMNS if supply and "idd" in columns else [])
    lines = [" ".join(["time", *names])]
    lines += [" ".join(f"{value:.9g}" for value in row) for row in zip(t, *(columns[c] for c in names))]
    path.write_text("\n".join(lines) + "\n")


def main():
    folder = Path(__file__).parent

    # settled 40 us after the EN edge and 25 us after VDD passes 95%
    write(folder / "en_good.txt", *en_case())
    write(folder / "ramp_good.txt", *ramp_case())

    # core bias dead at a constant 2 pA
    for name, (t, columns) in (("en_dead.txt", en_case()), ("ramp_dead.txt", ramp_case())):
        columns["ib_core"] = np.full_like(t, 2e-12)
        write(folder / name, t, columns)

    # the reference starts 150 us after VDD has passed 95%, and settles 210 us after it
    write(folder / "ramp_late.txt", *ramp_case(begin=1.1e-3, core_settled=1.16e-3))

    # the larger bump in either block, and the ramp run without its supply currents
    write(folder / "ramp_two_bumps.txt", *ramp_case(bumps=(("idd_tia", 1.2e-3, 40e-6),
                                                            ("idd_bias", 1.6e-3, 30e-6))))
    write(folder / "ramp_two_bumps_swapped.txt", *ramp_case(bumps=(("idd_tia", 1.2e-3, 40e-6),
                                                                    ("idd_bias", 1.6e-3, 50e-6))))
    write(folder / "ramp_no_supply.txt", *ramp_case(), supply=False)

    # still rising when the run ends
    write(folder / "ramp_unsettled.txt", *ramp_case(begin=2.9e-3, core_settled=2.99e-3, release=1.5e-3))

    # on before EN rises
    write(folder / "en_early.txt", *en_case(begin=0, core_settled=10e-6))

    # the fast path still holds VCM 100 us before the end
    write(folder / "en_held.txt", *en_case(release=2.1e-3))

    # run stopped at 1 ms
    write(folder / "en_short.txt", *en_case(stop=1e-3, release=0.5e-3))


if __name__ == "__main__":
    main()
