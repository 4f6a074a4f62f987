"""Model fit and comparison"""

import resource
import sys

from ilmrect.model import blocks, cards, pce, rectifier
from ilmrect.model.sim import Corner, SimulationError


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def print_parameters(parameters):
    for module, values in parameters.items():
        for name, value in values.items():
            print(f"{module}_{name} = {value:.6g}", flush=True)


def comparison(corner, card_path):
    """Transistor and model PCE at -6 dBm delivered, and the model's curve with its loaded VREC."""
    tran = pce.run(corner, "pce_tran")
    figures = {"pce_tran_pct": tran["pce_pct"], "pce_tran_vrec_v": tran["vrec_v"]}
    for dbm in pce.CURVE_DBM:
        # The comparison point keeps the bench's own trials.
        settle = pce.SETTLE_S if dbm in pce.CLAMPED_DBM else 0.0
        result = pce.run(corner, f"pce_model_{pce.figure_name(dbm)[:-4]}", dbm=dbm, cards=card_path,
                         retry=dbm != pce.COMPARISON_DBM, settle=settle)
        figures[pce.figure_name(dbm)] = result["pce_pct"]
        figures[pce.vrec_name(dbm)] = result["vrec_v"]
        if dbm == pce.COMPARISON_DBM:
            figures["pce_model_pct"] = result["pce_pct"]
            figures["pce_model_vrec_v"] = result["vrec_v"]
    figures["pce_err_pp"] = abs(figures["pce_model_pct"] - figures["pce_tran_pct"])
    return figures


def run(corner):
    # fits
    parameters, figures = rectifier.fit(corner)
    print_figures(figures)
    print_parameters(parameters)
    block_parameters, block_figures = blocks.fit(corner)
    print_figures(block_figures)
    print_parameters(block_parameters)
    parameters.update(block_parameters)

    # model runs
    card_path = cards.write_cards(corner.directory / "ilmrect_model_cards.spice", parameters, corner.name)
    print_figures(comparison(corner, card_path))
    print_figures(blocks.wakeup(corner, card_path))


def main():
    corner = None
    status = 0
    try:
        corner = Corner.from_environment()
        run(corner)
    except (SimulationError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        status = 1
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"model: {own.ru_utime + own.ru_stime:.1f} s of CPU in Python", file=sys.stderr)
    if corner:
        print(f"model: {corner.cpu_seconds:.1f} s of CPU in ngspice over {len(corner.runs)} runs", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
