import argparse
import sys
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

import klayout.db as db

from sculpt import tech

GDS_HEADER = b"\x00\x06\x00\x02"  # HEADER record that opens every GDSII stream

PASS, FAIL, CANNOT_RUN = 0, 1, 2


class CheckError(Exception):
    pass


@dataclass
class Failure:
    rule: str
    item: str
    x: float  # um
    y: float  # um
    reason: str

    def __str__(self):
        return f"{self.rule}: {self.item} at ({self.x:.3f}, {self.y:.3f}) um {self.reason}"


@dataclass
class Report:
    path: str
    transistors: int
    deep_wells: int
    failures: list = field(default_factory=list)

    def summary(self):
        verdict = "FAIL" if self.failures else "pass"
        return (f"{self.path}: {verdict}, {len(self.failures)} failures, "
                f"{self.transistors} transistors and {self.deep_wells} deep n-wells checked")


class Design:
    """Merged layers of a layout's single top cell, flattened, with the derived layers the rules share."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise CheckError("no such file")
        with open(path, "rb") as stream:
            if stream.read(len(GDS_HEADER)) != GDS_HEADER:
                raise CheckError("not a GDSII stream")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CheckError(f"unreadable GDS, {error}") from error
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{len(tops)} top cells where the check needs exactly one")
        self.top = tops[0]
        self._layers = {}

    def layer(self, spec):
        if spec not in self._layers:
            region = db.Region()
            for index in self.layout.layer_indexes():
                info = self.layout.get_info(index)
                if (info.layer, info.datatype) == spec:
                    region.insert(self.top.begin_shapes_rec(index))
            self._layers[spec] = region.merged()
        return self._layers[spec]

    def polygons(self, region):
        """Each polygon of a region as a region of its own."""
        return [db.Region(polygon) for polygon in region.each()]

    def centre(self, region):
        centre = region.bbox().center()
        return centre.x * self.layout.dbu, centre.y * self.layout.dbu

    def failures(self, region, rule, item, reason):
        result = []
        for polygon in region.each():
            x, y = self.centre(db.Region(polygon))
            result.append(Failure(rule, item, x, y, reason))
        return result

    @cached_property
    def nwell(self):
        return self.layer(tech.NWELL)

    @cached_property
    def dnwell(self):
        return self.layer(tech.DNWELL)

    @cached_property
    def gates(self):
        return (self.layer(tech.POLY) & self.layer(tech.DIFF)).merged()

    @cached_property
    def pmos(self):
        return self.gates.overlapping(self.nwell)

    @cached_property
    def nmos(self):
        return self.gates.not_overlapping(self.nwell)

    @cached_property
    def p_tap(self):
        return self.layer(tech.TAP) & self.layer(tech.PSDM)

    @cached_property
    def n_tap(self):
        return self.layer(tech.TAP) & self.layer(tech.NSDM)

    @cached_property
    def substrate_tap(self):
        return self.p_tap - self.nwell - self.dnwell


# RULES


def implants(design):
    # The rings are judged by the well a gate sits in, so a gate whose implant
    # contradicts its well (an NMOS under an n-well ring) is caught here.
    return (design.failures(design.pmos.not_inside(design.layer(tech.PSDM)), "guard.implant", "gate",
                            "lies in n-well but its diffusion is not p+")
            + design.failures(design.nmos.not_inside(design.layer(tech.NSDM)), "guard.implant", "gate",
                              "lies outside n-well but its diffusion is not n+"))


def pocket_rings(design):
    result = []
    for well in design.polygons(design.dnwell):
        # Clip the p+ tap to this deep n-well, so the substrate ring outside it can't stand in for the pocket ring.
        holes = ((design.p_tap & well) - design.nwell).holes()
        loose = design.nmos.overlapping(well).not_inside(holes)
        result += design.failures(loose, "guard.pocket", "NMOS gate",
                                  "is not inside a closed p+ pocket ring in its deep n-well")
    return result


def substrate_rings(design):
    holes = design.substrate_tap.holes()
    loose = design.nmos.not_overlapping(design.dnwell).not_inside(holes)
    result = design.failures(loose, "guard.substrate", "NMOS gate", "is not inside a closed p+ substrate ring")
    for well in design.polygons(design.dnwell):
        if well.not_inside(holes).count():
            x, y = design.centre(well)
            result.append(Failure("guard.substrate", "deep n-well", x, y, "is not inside a closed p+ substrate ring"))
    return result


def nwell_rings(design):
    result = []
    for well in design.polygons(design.nwell):
        holes = (design.n_tap & well).holes()
        loose = design.pmos.overlapping(well).not_inside(holes)
        result += design.failures(loose, "guard.nwell", "PMOS gate",
                                  "is not inside a closed n+ ring in its own n-well")
    return result


def dnwell_rings(design):
    result = []
    ring_tap = design.n_tap & design.nwell
    for well in design.polygons(design.dnwell):
        holes = ring_tap.overlapping(well).holes()
        contents = design.gates.overlapping(well) + (design.p_tap & well)
        if holes.is_empty() or contents.not_inside(holes).count():
            x, y = design.centre(well)
            result.append(Failure("guard.dnwell", "deep n-well", x, y,
                                  "has no closed n+ ring in n-well around all of its gates and p+ taps"))
    return result


RULES = [implants, pocket_rings, substrate_rings, nwell_rings, dnwell_rings]


def check(path):
    """Run every rule on one GDS file and return its Report, or raise CheckError when it can't run."""
    design = Design(path)
    report = Report(str(path), design.gates.count(), design.dnwell.count())
    if report.transistors == 0 and report.deep_wells == 0:
        raise CheckError("no transistor and no deep n-well to check")
    for rule in RULES:
        report.failures += sorted(rule(design), key=lambda failure: (failure.y, failure.x, failure.item))
    return report


# COMMAND LINE


def run(check, paths):
    """Check every file, print its failures and summary, and return the worst exit status."""
    status = PASS
    for path in paths:
        try:
            report = check(path)
        except CheckError as error:
            print(f"{path}: cannot run, {error}")
            status = CANNOT_RUN
            continue
        except Exception as error:  # a crash must never read as a pass or a plain failure
            print(f"{path}: cannot run, the check crashed: {error!r}")
            status = CANNOT_RUN
            continue
        for failure in report.failures:
            print(f"{path}: {failure}")
        print(report.summary())
        if report.failures and status == PASS:
            status = FAIL
    return status


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m sculpt.checks.guard_rings",
                                     description="Check the guard rings of SKY130 layouts.")
    parser.add_argument("gds", nargs="+", help="GDS files, each with a single top cell")
    options = parser.parse_args(arguments)
    return run(check, options.gds)


if __name__ == "__main__":
    sys.exit(main())
