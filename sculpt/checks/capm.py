import argparse
import sys
from dataclasses import dataclass

from sculpt import tech
from sculpt.checks.guard_rings import CheckError, Design, Failure, Report, run

RULE = "capm.10"

# Layers that may have no edge inside capm, by the kit's names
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


def edges_inside(design):
    """Every shape of LAYERS with an edge, or part of one, inside a capm shape, once per capm shape,
    placed at the centre of the edges it has inside."""
    # The kit's KLayout deck codes capm.10 as capm.and(layer).edges.not(capm.edges), so an edge on the capm edge
    # passes and any other edge inside capm fails. That also fails an island wholly inside a unit, which the rule's
    # text would allow, so a MOS capacitor under a unit must be larger than the unit on every side.
    result = []
    for unit in design.polygons(design.layer(tech.CAPM)):
        unit_x, unit_y = design.centre(unit)
        border = unit.edges()
        for name, spec in LAYERS.items():
            for shape in design.polygons(design.layer(spec).overlapping(unit)):
                inside = (shape & unit).edges() - border
                if inside.is_empty():
                    continue
                x, y = design.centre(inside)
                if shape.inside(unit).is_empty():
                    reason = "crosses the edge of the capm shape"
                else:
                    reason = "has its edges inside the capm shape"
                result.append(Failure(RULE, name, x, y, f"{reason} centred at ({unit_x:.3f}, {unit_y:.3f}) um"))
    return sorted(result, key=lambda failure: (failure.y, failure.x, failure.item))


def check(path):
    """Run capm.10 on one GDS file and return its report, or raise CheckError when it can't run."""
    design = Design(path)
    report = CapmReport(str(path), units=design.layer(tech.CAPM).count())
    report.failures = edges_inside(design)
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
