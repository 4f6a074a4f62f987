"""Model fit and comparison"""

import importlib
import resource
import sys

from ilmrect.model import cards, pce, rectifier
from ilmrect.model.sim import Corner, SimulationError

PCE_AGREEMENT = "pce_err_pp"


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def print_parameters(parameters):
    for module, values in parameters.items():
        for name, value in values.items():
            print(f"{module}_{name} = {value:.6g}", flush=True)


def comparison(corner, card_path, alone=False):
    """Transistor and model PCE at -6 dBm delivered, and the model's curve."""
    suffix = "_alone" if alone else ""
    tran = pce.run(corner, f"pce_tran{suffix}", alone=alone)
    figures = {"pce_tran_pct": tran["pce_pct"], "pce_tran_vrec_v": tran["vrec_v"]}
    # Without the limiter, VREC at -3 and 0 dBm would lie far above the fit range.
    for dbm in [d for d in pce.CURVE_DBM if not alone or d <= pce.COMPARISON_DBM]:
        # The comparison point keeps the bench's own two trials.
        result = pce.run(corner, f"pce_model{suffix}_{pce.figure_name(dbm)[:-4]}", dbm=dbm, cards=card_path,
                         alone=alone, retry=dbm != pce.COMPARISON_DBM)
        figures[pce.figure_name(dbm)] = result["pce_pct"]
        if dbm == pce.COMPARISON_DBM:
            figures["pce_model_pct"] = result["pce_pct"]
            figures["pce_model_vrec_v"] = result["vrec_v"]
    figures[PCE_AGREEMENT] = abs(figures["pce_model_pct"] - figures["pce_tran_pct"])
    return figures


def run(corner):
    parameters, figures = rectifier.fit(corner)
    print_figures(figures)
    print_parameters(parameters)
    try:
        blocks = importlib.import_module("ilmrect.model.blocks")
    except ImportError:
        blocks = None

    # Without the block modules, compare the rectifier alone, and fail.
    if blocks is None:
        card_path = cards.write_cards(corner.directory / "rectifier_cards.spice", parameters, corner.name,
                                      modules=["rectifier"])
        alone = comparison(corner, card_path, alone=True)
        print_figures({f"{name}_alone": value for name, value in alone.items()})
        raise SimulationError("the block modules (ilmrect.model.blocks) are missing, so the macro model cannot run")

    block_parameters, block_figures = blocks.fit(corner)
    print_figures(block_figures)
    print_parameters(block_parameters)
    parameters.update(block_parameters)
    card_path = cards.write_cards(corner.directory / "ilmrect_model_cards.spice", parameters, corner.name)
    print_figures(comparison(corner, card_path))
    print_figures(blocks.wakeup(corner, card_path))


def main():
    try:
        corner = Corner.from_environment()
        run(corner)
    except (SimulationError, rectifier.FitError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    finally:
        own = resource.getrusage(resource.RUSAGE_SELF)
        print(f"model: {own.ru_utime + own.ru_stime:.1f} s of CPU in Python", file=sys.stderr)
    print(f"model: {corner.cpu_seconds:.1f} s of CPU in ngspice over {len(corner.runs)} runs", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
