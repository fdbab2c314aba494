import argparse
import sys
from dataclasses import dataclass

from sculpt import tech
from sculpt.checks.guard_rings import CheckError, Design, Failure, Report, run

RULE = "capm.10"

# Layers that capm must not straddle, by the kit's names
LAYERS = {
    "nwell": tech.NWELL,
    "diff": tech.DIFF,
    "tap": tech.TAP,
    "poly": tech.POLY,
    "li1": tech.LI1,
    "met1": tech.MET1,
}


@dataclass
class CapmReport(Report):
    transistors: int = 0  # not counted by this check
    deep_wells: int = 0  # not counted by this check
    units: int = 0  # merged capm shapes

    def summary(self):
        verdict = "FAIL" if self.failures else "pass"
        return f"{self.path}: {verdict}, {len(self.failures)} failures, {self.units} capm shapes checked"


def straddles(design):
    """Every shape of LAYERS that overlaps a capm shape without lying wholly inside it, once per capm shape."""
    result = []
    for unit in design.polygons(design.layer(tech.CAPM)):
        unit_x, unit_y = design.centre(unit)
        for name, spec in LAYERS.items():
            # Touching from outside shares no area, so overlapping() leaves it out.
            crossing = design.layer(spec).overlapping(unit).not_inside(unit)
            for shape in design.polygons(crossing):
                x, y = design.centre(shape & unit)
                result.append(Failure(RULE, name, x, y,
                                      f"crosses the edge of the capm shape centred at ({unit_x:.3f}, {unit_y:.3f}) um"))
    return sorted(result, key=lambda failure: (failure.y, failure.x, failure.item))


def check(path):
    """Run capm.10 on one GDS file and return its report, or raise CheckError when it can't run."""
    design = Design(path)
    report = CapmReport(str(path), units=design.layer(tech.CAPM).count())
    report.failures = straddles(design)
    return report


# COMMAND LINE


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m sculpt.checks.capm",
                                     description="Check the kit's rule capm.10 on SKY130 layouts.")
    parser.add_argument("gds", nargs="+", help="GDS files, each with a single top cell")
    options = parser.parse_args(arguments)
    return run(check, options.gds)


if __name__ == "__main__":
    sys.exit(main())
