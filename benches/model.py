import json
import os
from pathlib import Path

from gerlna import model
from gerlna.bench import PRODUCTION, corner_from_environment, print_figures
from gerlna.blocks import Blocks


def law_record(law):
    return {"gm2": list(law.gm2), "gm3": list(law.gm3)}


corner = corner_from_environment()
folder = os.environ.get("SIGNOFF_DIR")
with Blocks("gerlna model block figures, the procedure on transistors and on the model, and the macro's noise",
            corner, folder=folder) as blocks:
    # PRODUCTION TRIM
    production = blocks.production_trim("ac")
    law_production = blocks.code_law()
    parameters_production, block_figures_production = blocks.parameters()
    modelled = model.trim_instance(parameters_production, law_production)

    # CODE HELD AT THE CORNER
    # Where the corner is the production condition, the block figures, the law, the second search and its
    # rejection would repeat those above exactly, so they are taken from there.
    production_corner = (corner["vdd"], corner["temp"]) == (PRODUCTION["vdd"], PRODUCTION["temp"])
    blocks.conditions(corner["vdd"], corner["temp"])
    if production_corner:
        parameters, block_figures, law = parameters_production, block_figures_production, law_production
    else:
        parameters, block_figures = blocks.parameters()
        law = blocks.code_law()
    transistor_nf = {frequency: float(blocks.noise_figure(frequency, frequency, 1, "lin")[1][0])
                     for frequency in model.NOISE_FREQUENCIES}
    _, gain, s11 = blocks.small_signal(1, model.REFERENCE, model.REFERENCE, "lin")
    rejection_held = blocks.rejection_db()

    # TRIM AT THE CORNER, AS IN THE CANCEL BENCH
    if production_corner:
        at_corner, rejection_corner = production, rejection_held
    else:
        at_corner = blocks.trim("ac")
        rejection_corner = blocks.rejection_db()

modelled_corner = model.trim_instance(parameters, law)
model_nf = {frequency: model.noise_figure_db(parameters, frequency) for frequency in model.NOISE_FREQUENCIES}
terms = model.noise_factor_terms(parameters)

results = {
    "nf_error_db": abs(model_nf[model.REFERENCE] - transistor_nf[model.REFERENCE]),
    "nf_model_db": model_nf[model.REFERENCE],
    "nf_transistor_db": transistor_nf[model.REFERENCE],
    "nf_error_10mhz_db": model_nf[10e6] - transistor_nf[10e6],
    "nf_error_100mhz_db": model_nf[100e6] - transistor_nf[100e6],
    "code": production.code,
    "model_code": modelled.code,
    "gain_model_db": model.gain_db(parameters),
    "gain_transistor_db": float(gain[0]),
    "s11_model_db": model.s11_db(parameters),
    "s11_transistor_db": float(s11[0]),
    "rejection_model_db": model.rejection_db(parameters),
    "rejection_transistor_db": rejection_held,
    "code_corner": at_corner.code,
    "model_code_corner": modelled_corner.code,
    "rejection_corner_model_db": model.rejection_db(law.at(parameters, modelled_corner.code)),
    "rejection_corner_transistor_db": rejection_corner,
    "ratio_error_pct": 100 * model.ratio_error(parameters),
    "gm1_ms": 1e3 * parameters.gm1,
    "rf_kohm": 1e-3 * parameters.rf,
    "c_x_pf": 1e12 * parameters.c_x,
    "gm2_ms": 1e3 * parameters.gm2,
    "gm3_ms": 1e3 * parameters.gm3,
    "g_out_ms": 1e3 * parameters.g_out,
    "cc2_pf": 1e12 * parameters.cc2,
    "enf1": parameters.enf1,
    **{f"term_{name}": value for name, value in terms.items()},
}

# RECORD FOR THE YIELD ESTIMATE
if folder:
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", "tt"), "seed": corner["seed"],
        "conditions": {"process": corner["process"], "vdd": corner["vdd"], "temp": corner["temp"]},
        "production": {"conditions": PRODUCTION, "code": production.code,
                       "parameters": parameters_production.as_mapping(), "law": law_record(law_production)},
        "held": {"parameters": parameters.as_mapping(), "law": law_record(law),
                 "block_figures": {name: (value if isinstance(value, list) else [value.real, value.imag]
                                          if isinstance(value, complex) else value)
                                   for name, value in block_figures.items()}},
        "figures": results,
    }
    Path(folder, "model.json").write_text(json.dumps(record, indent=1, default=float) + "\n")
print_figures(results)
