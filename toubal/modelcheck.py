"""Model decks against their formulas."""

import argparse
import math
import pathlib
import shutil
import subprocess
import sys

from toubal import fit, measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "toubal_fe.osdi"

F2_HZ = 2.4575e9
LO_HZ = 2.445e9
TONE_RF_HZ = 2.45e9
TONE_LO_PERIOD_S = 1 / 2.44e9
TONE_EMF_V = 6.325e-3
CHANNELS = ("if_i", "if_q")

GAIN_TOLERANCE_DB = 0.05
IIP3_TOLERANCE_DB = 0.3
FLOOR_MARGIN_DB = 40.0
NOISE_TOLERANCE_DB = 0.01
NOISE_FIGURE_DB = 2.4
OUTPUT_NOISE_A = 1e-11

# Known cards, one with each sign of input reactance
BASE = {"en_hg": 0.0, "en_lg": 0.0, "en_byp": 0.0, "a_hg": 10.0, "a3_hg": -2.0, "a_lg": 2.0,
        "a3_lg": -1.0, "a_byp": 0.4, "a3_byp": -0.5, "g_mix": 0.02, "b3": -0.8, "v_th": 0.4,
        "v_sw": 0.1, "i_dc": 5e-4, "rl": 860.0, "cl": 4.5e-12, "in_if": 0.0}
CARDS = {
    "inductive": {**BASE, **fit.input_network(48.0, 12.0)},
    "capacitive": {**BASE, **fit.input_network(45.0, -20.0)},
}
CARDS["linear"] = {**CARDS["inductive"], "a3_hg": 0.0, "a3_lg": 0.0, "a3_byp": 0.0, "b3": 0.0}

# Control levels of each range; bypass is set with gr high, which it must override
CONTROLS = {"hg": {"gain_range": 1, "bypass": 0}, "lg": {"gain_range": 0, "bypass": 0},
            "byp": {"gain_range": 1, "bypass": 1}}

# Header with only what the model decks read
HEADER = ".option seed=1 reltol=1e-4\n.temp 27\n.param vdd=1.8\n"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
osdi '{osdi}'
"""


# Noise of the model alone, LO held with loip's phase ON so the I channel passes the secondary
NOISE_DECK = """Toubal front-end model, noise check
.include setup.spice
.include model_card.spice

vsup vdd 0 {vdd}
vgr gr 0 {vdd*gain_range}
vbyp byp 0 {vdd*bypass}

* RF source, noiseless 50 ohm
vrf rfs 0 dc 0 ac 1
rrf rfs rfin 50 noisy=0
cpad rfin 0 150f

* LO held, loip's phase ON
vloip loip 0 dc 0.8
vloqp loqp 0 dc 0
vloin loin 0 dc 0
vloqn loqn 0 dc 0

* baseband filter inputs, noiseless
rbbi ifip ifin 10k noisy=0
cbbip ifip 0 0.5p
cbbin ifin 0 0.5p
rbbq ifqp ifqn 10k noisy=0
cbbqp ifqp 0 0.5p
cbbqn ifqn 0 0.5p

nfe rfin loip loqp loin loqn gr byp ifip ifin ifqp ifqn vdd 0 toubal_fe_fit

.control
noise v(ifip,ifin) vrf lin 1 {frequency} {frequency}
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let out_nv = 1e9*onoise_spectrum
print nf out_nv
.endc

.end
"""


class CheckError(Exception):
    """A run that gave no record or missed its formula."""


def run_deck(out, name, deck, card, parameters):
    """Run one model deck in its own folder and return the folder."""
    folder = out / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # Write the run's inputs
    (folder / "header.spice").write_text(HEADER)
    lines = [f".include {folder / 'header.spice'}"]
    lines += [f".param {key}={value}" for key, value in parameters.items()]
    (folder / "setup.spice").write_text("\n".join(lines) + "\n")
    (folder / "model_card.spice").write_text(fit.model_card(card))
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=OSDI))
    if deck.endswith(".sp"):
        shutil.copy(DECKS / deck, folder / "deck.sp")
    else:
        (folder / "deck.sp").write_text(deck)

    # Run ngspice on one thread
    print(f"modelcheck: {name}: ngspice {deck if deck.endswith('.sp') else 'noise deck'}",
          flush=True)
    with (folder / "deck.log").open("w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, check=False)
    if result.returncode != 0:
        raise CheckError(f"{name}: ngspice exited with {result.returncode}, see {folder}/deck.log")
    return folder


def check_tone(out, name, card_name, range_name):
    """fe_tone's conversion gain in I and Q against the cascade of the model's own terms."""
    card = CARDS[card_name]
    folder = run_deck(out, name, "fe_tone.sp", card,
                      {**CONTROLS[range_name], "tone_emf": TONE_EMF_V, "tone_step_ps": 2})
    record = folder / "fe_tone.txt"

    # Predict from the amplitude that the record holds at rfin
    time, (rf,) = measure.read_record(record, [measure.RF_VECTOR])
    amplitude, = measure.amplitudes(time, rf, [TONE_RF_HZ])
    c1 = fit.lo_fundamental(card["v_sw"], card["v_th"], period=TONE_LO_PERIOD_S)
    expected = fit.conversion_gain_db(card, range_name, amplitude, c1)
    return [(name, f"gain_{channel}_db",
             fit.channel_gain_db(record, channel, TONE_RF_HZ, fit.IF_HZ), expected,
             GAIN_TOLERANCE_DB) for channel in CHANNELS]


def two_tone(out, name, card_name, range_name, pin_dbm):
    folder = run_deck(out, name, "fe_twotone.sp", CARDS[card_name],
                      {**CONTROLS[range_name], "pin_dbm": pin_dbm})
    record = folder / "fe_twotone.txt"
    return {channel: fit.two_tone_levels(record, fit.F1_HZ, F2_HZ, LO_HZ, channel)
            for channel in CHANNELS}


def check_two_tone(out, name, card_name, range_name, pin_dbm):
    """fe_twotone's IIP3 in I and Q against the cascade, and the IM3 floor of a linear card."""
    channels = two_tone(out, name, card_name, range_name, pin_dbm)
    floors = two_tone(out, name + "_floor", "linear", range_name, pin_dbm)
    expected = fit.cascade_iip3_dbm(CARDS[card_name], range_name)
    products = ("2f1-f2", "2f2-f1")
    rows = []
    for channel, levels in channels.items():
        worse, _, _ = measure.iip3_from_levels(levels, pin_dbm)
        rows.append((name, f"iip3_{channel}_dbm", worse, expected, IIP3_TOLERANCE_DB))

        # Hold the linear card's IM3 well under the products measured
        floor = floors[channel]
        margin = min(levels[p] for p in products) - max(floor[p] for p in products)
        print(f"modelcheck: {name} {channel}: IM3 {max(levels[p] for p in products):.1f} dBV, "
              f"floor {max(floor[p] for p in products):.1f} dBV", flush=True)
        rows.append((name, f"floor_margin_{channel}_db", margin, None, FLOOR_MARGIN_DB))
    return rows


def check_noise(out, name, card_name, range_name):
    """Noise figure of a card whose input noise is fitted to NOISE_FIGURE_DB, at 2.45 GHz."""
    card = dict(CARDS[card_name])
    card[f"en_{range_name}"] = fit.input_noise(NOISE_FIGURE_DB, card)
    deck = NOISE_DECK.replace("{frequency}", "2.45g")
    folder = run_deck(out, name, deck, card, CONTROLS[range_name])
    measured = fit.read_scalars(folder / "deck.log", ["nf"])["nf"]
    return [(name, "nf_db", measured, NOISE_FIGURE_DB, NOISE_TOLERANCE_DB)]


def check_output_noise(out, name, card_name):
    """IF density of in_if alone at 10 MHz against sqrt(2) in_if times one side's load."""
    card = {**CARDS[card_name], "in_if": OUTPUT_NOISE_A}
    deck = NOISE_DECK.replace("{frequency}", "10meg")
    folder = run_deck(out, name, deck, card, CONTROLS["hg"])
    measured = fit.read_scalars(folder / "deck.log", ["out_nv"])["out_nv"]
    expected = 1e9 * math.sqrt(2) * OUTPUT_NOISE_A * abs(fit.side_impedance(card["rl"], card["cl"]))
    return [(name, "out_nv", measured, expected, 0.01 * expected)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m toubal.modelcheck")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "modelcheck")
    arguments = parser.parse_args(argv)
    out = arguments.out.resolve()
    if not OSDI.is_file():
        print(f"modelcheck: {OSDI} is missing, so run make model", file=sys.stderr)
        return 1

    # Run every check, then judge
    try:
        rows = []
        rows += check_tone(out, "tone_hg", "inductive", "hg")
        rows += check_tone(out, "tone_lg", "capacitive", "lg")
        rows += check_tone(out, "tone_byp", "capacitive", "byp")
        rows += check_two_tone(out, "twotone_hg", "inductive", "hg", -40)
        rows += check_two_tone(out, "twotone_lg", "capacitive", "lg", -30)
        rows += check_two_tone(out, "twotone_byp", "capacitive", "byp", -5)
        rows += check_noise(out, "noise_hg", "inductive", "hg")
        rows += check_noise(out, "noise_lg", "capacitive", "lg")
        rows += check_noise(out, "noise_byp", "capacitive", "byp")
        rows += check_output_noise(out, "noise_out", "inductive")
    except (CheckError, measure.MeasureError, fit.FitError) as error:
        print(f"modelcheck: error: {error}", file=sys.stderr)
        return 1

    # Print each figure with its formula
    failed = 0
    for name, figure, measured, expected, tolerance in rows:
        if expected is None:
            passed = measured >= tolerance
            print(f"{name}.{figure} = {measured:.3f} (at least {tolerance:g}) "
                  f"{'pass' if passed else 'FAIL'}")
        else:
            passed = abs(measured - expected) <= tolerance
            print(f"{name}.{figure} = {measured:.3f} against {expected:.3f} "
                  f"(within {tolerance:g}) {'pass' if passed else 'FAIL'}")
        failed += not passed
    print(f"modelcheck: {len(rows) - failed} of {len(rows)} passed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
