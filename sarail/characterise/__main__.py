import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sarail.characterise.config import CharacteriseError, load_config
from sarail.characterise.liberty import Measured, lef_area, library_text, max_capacitances
from sarail.characterise.schematic import write_schematic_spice
from sarail.characterise.session import LOADS_PF, SLEWS_NS, Job, run
from sarail.files import write_text
from sarail.topology.loader import TopologyError, load

GENERATOR = "python -m sarail.characterise"


def cores():
    return len(os.sched_getaffinity(0))


def extract(config, cell):
    netlist = Path("build/extracted") / f"{cell}.spice"
    try:
        completed = subprocess.run(["signoff", "extract", str(config), cell], capture_output=True, text=True)
    except FileNotFoundError:
        raise CharacteriseError("signoff is not on the path, so no extracted netlist can be made") from None
    if completed.returncode != 0 or not netlist.is_file():
        raise CharacteriseError(f"signoff extract {cell} failed:\n{completed.stdout}{completed.stderr}")
    return netlist.resolve()


def jobs_for(cells, corners, config, work, options, per_point, schematic=None):
    jobs = []
    for name in cells:
        topology = load(Path("cells") / name / "topology.toml")
        if schematic is None:
            netlist = extract(config, topology.cell)
        else:
            try:
                cdl = Path(schematic.format(name=name, cell=topology.cell))
            except (KeyError, IndexError, ValueError):
                raise CharacteriseError(f"--schematic {schematic}: only {{name}} and {{cell}} may stand in the path") from None
            netlist = write_schematic_spice(cdl, work / topology.cell / f"{topology.cell}.spice").resolve()
        for corner in corners:
            folder = work / topology.cell / corner.name
            if not per_point:
                jobs.append(Job(topology.cell, corner, topology, netlist, folder, options))
                continue
            # One process per grid point, only to time against the single session.
            for slew_index, slew in enumerate(SLEWS_NS):
                for load_index, load_value in enumerate(LOADS_PF):
                    jobs.append(Job(
                        topology.cell, corner, topology, netlist,
                        folder / f"point_{slew_index}_{load_index}", options,
                        slews=(slew,), loads=(load_value,), leakage=(slew_index, load_index) == (0, 0),
                    ))
    return jobs


def timed(job):
    start = time.monotonic()
    result = run(job)
    return job, result, time.monotonic() - start


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Characterise cells on their extracted netlists and write Liberty.")
    parser.add_argument("cells", nargs="+", help="cell folders under cells/, e.g. th22_1")
    parser.add_argument("--config", type=Path, default=Path("signoff/sarail.toml"))
    parser.add_argument("--corners", nargs="+", help="corner names (default: every corner of the configuration)")
    parser.add_argument("--out", type=Path, default=Path("lib"))
    parser.add_argument("--work", type=Path, default=Path("build/char"))
    parser.add_argument("--jobs", type=int, default=cores(), help="parallel ngspice processes, at most the cores")
    parser.add_argument("--per-point", action="store_true", help="one ngspice process per grid point, to time against; writes no Liberty")
    parser.add_argument(
        "--schematic",
        help="a trial on the CDL schematic at this path instead of the extracted netlist, with {name} for the cell folder "
        "and {cell} for the cell's name, e.g. cells/{name}/{cell}.cdl; writes no Liberty",
    )
    arguments = parser.parse_args(argv)
    try:
        corners, options = load_config(arguments.config)
        chosen = [corners[name] for name in (arguments.corners or corners)] if all(
            name in corners for name in (arguments.corners or [])) else None
        if chosen is None:
            unknown = [name for name in arguments.corners if name not in corners]
            raise CharacteriseError(f"{arguments.config}: no corner {', '.join(unknown)}")
        # Every library takes each output's max_capacitance from the slowest corner, so Liberty needs them all.
        names = {corner.name for corner in chosen}
        left_out = [name for name in corners if name not in names]
        if left_out and not (arguments.per_point or arguments.schematic):
            raise CharacteriseError(
                f"{arguments.config}: Liberty takes max_capacitance from the slowest of all corners, "
                f"so {', '.join(left_out)} may be left out only in a --per-point or --schematic trial"
            )
        jobs = jobs_for(arguments.cells, chosen, arguments.config, arguments.work, options, arguments.per_point, arguments.schematic)
        workers = max(1, min(arguments.jobs, cores(), len(jobs)))
        start = time.monotonic()
        with ThreadPoolExecutor(max_workers=workers) as pool:
            finished = list(pool.map(timed, jobs))
        wall = time.monotonic() - start
        by_corner = {}
        for job, _, seconds in finished:
            by_corner.setdefault(job.corner.name, 0.0)
            by_corner[job.corner.name] += seconds
        for job, _, seconds in finished:
            print(f"{job.cell} at {job.corner.name}: {seconds / 60:.2f} ngspice minutes")
        for name, seconds in by_corner.items():
            print(f"{name}: {seconds / 60:.2f} ngspice minutes")
        print(f"all: {wall / 60:.2f} min on {workers} workers, {len(jobs)} ngspice processes")
        # Signoff judges the Liberty against the extracted netlist, so a schematic trial writes none.
        if arguments.per_point or arguments.schematic:
            return 0
        measured = {}
        for job, (points, leakage), _ in finished:
            area = lef_area(Path("lef") / f"{job.cell}.lef", job.cell)
            measured.setdefault(job.cell, {})[job.corner.name] = Measured(job.topology, job.corner, points, leakage, area)
        limits = {cell: max_capacitances(list(by_corner.values())) for cell, by_corner in measured.items()}
        arguments.out.mkdir(parents=True, exist_ok=True)
        for corner in chosen:
            cells = [by_corner[corner.name] for by_corner in measured.values()]
            target = write_text(arguments.out / f"sarail__{corner.name}.lib", library_text(corner, cells, GENERATOR, limits))
            print(f"wrote {target}")
    except (CharacteriseError, TopologyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
