"""Model bench: block runs, fit and model runs at one corner."""

import math
import os
import pathlib
import shutil
import subprocess
import sys

from toubal import fit, measure

ROOT = pathlib.Path.cwd()
DECKS = pathlib.Path("benches/model")
TOP = pathlib.Path("cells/toubal_rx.spice")
OSDI = pathlib.Path("build/model/toubal_fe.osdi")

NOISE_DECK = pathlib.Path("benches/noise.sp")

# Two-tone plan of the model runs, LO exactly 1/2.445 GHz
F1_HZ = 2.455e9
F2_HZ = 2.4575e9
LO_HZ = 2.445e9

# The transistor block runs space their tones 5 MHz apart, so a 200 ns record holds whole periods
# of every tone and product and each run is 200 ns shorter than at the model's 2.5 MHz spacing.
# Their LO sits at 2.44 GHz, because at 2.445 GHz the mixer's lower IM3 would fall on the beat.
BLOCK_F2_HZ = 2.46e9
BLOCK_LO_HZ = 2.44e9

# Single-tone plan, -40 dBm available
TONE_RF_HZ = 2.45e9
TONE_IF_HZ = 10e6
TONE_EMF_V = 6.325e-3
TONE_DBM = -40.0
TONE_STEP_PS = 2

CHANNELS = ("if_i", "if_q")

# Densities that the model's noise deck prints
NOISE_DENSITIES = ["s_in_held", "s_lna", "s_out_rest_rf", "s_out_if", "h_held"]

# The held run's output part may exceed its whole input noise by rounding alone
NOISE_ROUNDING = 1e-6

# Two-tone power per tone, where IM3 still rises 3 dB/dB
TWO_TONE_DBM = {"hg": -40.0, "lg": -30.0, "byp": -5.0}

# The LNA's own IM3 needs 10 dB more drive to stand clear of the transient's floor
# In bypass the switch path's own IM3 rises under 3 dB/dB, so it is taken at the model's drive.
LNA_TWO_TONE_DBM = {"hg": -30.0, "lg": -20.0, "byp": -5.0}

# Control levels of each range
# Bypass is run with gr high, which byp must override.
RANGES = {"hg": {"gain_range": 1, "bypass": 0}, "lg": {"gain_range": 0, "bypass": 0},
          "byp": {"gain_range": 1, "bypass": 1}}

# Ranges whose gains the model's single tones give
TONE_RANGES = ("hg", "lg")

# Input power search of the model's single tone, dBm available
# Each range's search starts where a pure cubic of the model's own IIP3 puts its 1 dB point, and
# may go no higher than its stop.
COMPRESSION_STOP_DBM = {"hg": 0.0, "lg": 10.0, "byp": 20.0}
CUBIC_IIP3_LESS_P1DB_DB = 9.64
COMPRESSION_FLOOR_DBM = -30.0
COMPRESSION_DB = -1.0
COMPRESSION_TOLERANCE_DB = 0.01
COMPRESSION_RUNS = 8

# Time step of the compression runs and their reference
# At 5 ps the gain reads about 0.02 dB low at every power, so the search takes its reference from
# a 5 ps run as well, at less than half the 2 ps run's time.
COMPRESSION_STEP_PS = 5

# Largest step of the search where the gain has not yet fallen
COMPRESSION_JUMP_DB = 10.0

# The LNA's small-signal gain from its two tones must match its .ac gain this closely
AC_GAP = 0.05

SPICEINIT = [
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
]


class BenchError(Exception):
    """A run, record or fit that gives no figure."""


class CompressionError(BenchError):
    """A compression search that finds no 1 dB point within its range."""


def environment():
    """Return the run folder, header and netlist that signoff gives the command."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run this through signoff")
    folder, header, netlist = (pathlib.Path(os.environ[name]).resolve() for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    return folder, header, netlist


def top_level(path=TOP):
    """The toubal_rx subcircuit without its cells' includes, which the netlist already holds.

    An include inside the subcircuit is its body (toubal_rx_blocks.spice), so it is written in
    place rather than dropped.
    """
    path = ROOT / path
    kept = []
    inside = False
    for line in path.read_text().splitlines()[1:]:
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            inside = True
        elif lowered.startswith(".ends"):
            inside = False
        if not lowered.startswith(".include"):
            kept.append(line)
            continue
        if inside:
            body = path.parent / line.split(maxsplit=1)[1].strip().strip("'\"")
            if not body.is_file():
                raise BenchError(f"{path}: included body {body} does not exist")
            kept += body.read_text().splitlines()
    if not any(line.lower().startswith(".subckt toubal_rx") for line in kept):
        raise BenchError(f"{path} holds no toubal_rx subcircuit")
    if not any(line.lower().startswith("xbias") for line in kept):
        raise BenchError(f"{path}: the toubal_rx subcircuit holds no bias block")
    return "\n".join(kept)


class Runner:
    """Runs the decks of benches/model, each in its own subfolder of the run folder."""

    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.top = top_level()

    def run(self, deck, label, params=None, card=None):
        """Run a deck of benches/model, or a bench deck given by its path, in its own folder."""
        work = self.folder / label
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)

        # Write the setup, the start-up file and the deck
        # A deck of the model alone takes the header's options, temperature and supply without the
        # kit and the cells, which it never uses and which take seconds to load.
        setup = [f"* setup for {deck} ({label}), written by toubal.modelbench"]
        if card is None:
            setup += [f".include {self.header}", f".include {self.netlist}", self.top]
        else:
            setup += self.settings()
        setup += [f".param {name}={value}" for name, value in (params or {}).items()]
        (work / "setup.spice").write_text("\n".join(setup) + "\n")
        init = list(SPICEINIT)
        if card is not None:
            (work / "model_card.spice").write_text(card)
            init.append(f"osdi '{(ROOT / OSDI).resolve()}'")
        (work / ".spiceinit").write_text("\n".join(init) + "\n")
        if isinstance(deck, pathlib.Path):
            deck = self.adopt(deck, work)
        else:
            shutil.copy(ROOT / DECKS / deck, work / deck)

        # Run ngspice on one thread
        print(f"model: {label}: ngspice {deck}", flush=True)
        result = subprocess.run(["ngspice", "-b", deck], cwd=work, capture_output=True, text=True)
        (work / "run.log").write_text(result.stdout)
        (work / "run.err").write_text(result.stderr)
        if result.returncode != 0:
            raise BenchError(f"{label}: ngspice {deck} exited with {result.returncode}, see {work}")
        return work

    def settings(self):
        """The header's own lines, without the kit's includes."""
        lines = self.header.read_text().splitlines()
        kept = [line for line in lines if line.strip() and not line.startswith("*")
                and not line.lower().startswith((".include", ".lib"))]
        if not any(line.lower().startswith(".temp") for line in kept):
            raise BenchError(f"{self.header} sets no .temp")
        return kept

    @staticmethod
    def adopt(path, work):
        """Copy a bench deck, with the setup in place of its own top level and supply."""
        lines = (ROOT / path).read_text().splitlines()
        dropped = [line for line in lines[1:]
                   if line.lower().startswith(".include") or line.lower().startswith(".param vdd=")]
        if len(dropped) != 2:
            raise BenchError(f"{path}: expected one .include and one .param vdd, found {dropped}")
        kept = [lines[0], ".include setup.spice"]
        kept += [line for line in lines[1:] if line not in dropped]
        (work / path.name).write_text("\n".join(kept) + "\n")
        return path.name


def simulated_noise_figure_db(lna_density, output_density, conversion_gain):
    """DSB noise figure of one channel from the model's simulated densities.

    lna_density is the input noise referred to the source's EMF with the LO held, and
    output_density the IF pair's own density with no RF path, both in V^2/Hz. The source's noise
    is counted in both sidebands, as in the cascade estimate.
    """
    if not (conversion_gain > 0 and output_density >= 0 and math.isfinite(lna_density)):
        raise BenchError(f"model noise: densities {lna_density:g} and {output_density:g} V^2/Hz "
                         f"with gain {conversion_gain:g} give no noise figure")
    source = 4 * fit.BOLTZMANN * fit.NOISE_KELVIN * fit.SOURCE_OHM
    factor = 1 + lna_density / source + output_density / (2 * conversion_gain**2 * source)
    return 10 * math.log10(factor)


def emf_for_power(power_dbm, source_ohm=fit.SOURCE_OHM):
    """Peak EMF behind the source that makes power_dbm available."""
    return math.sqrt(8 * source_ohm * 10 ** ((power_dbm - 30) / 10))


def gain_loss(compression_db):
    """Part of the small-signal gain that a compression in dB has taken."""
    return 1 - 10 ** (compression_db / 20)


def power_law_step(power_dbm, compression_db, target_db=COMPRESSION_DB):
    """Power where a gain falling as the square of the amplitude reaches target_db.

    A cubic term lowers the fundamental's gain by a part proportional to the input power, which
    sets the step from one point that has started to compress.
    """
    loss = gain_loss(compression_db)
    if loss <= 0:
        raise BenchError(f"no power-law step from {compression_db:+.4f} dB at {power_dbm:g} dBm")
    return power_dbm + 10 * math.log10(gain_loss(target_db) / loss)


def secant_step(first, second, target_db=COMPRESSION_DB):
    """Power where the gain loss reaches the target's, on a straight line of log loss.

    first and second are (power, compression) points that have both started to compress. A
    higher-order term makes the loss rise faster than the power, which the line follows.
    """
    (power_a, compression_a), (power_b, compression_b) = first, second
    loss_a, loss_b = gain_loss(compression_a), gain_loss(compression_b)
    if min(loss_a, loss_b) <= 0 or loss_a == loss_b or power_a == power_b:
        raise BenchError(f"no secant step between {first} and {second}")
    slope = math.log10(loss_b / loss_a) / (power_b - power_a)
    return power_b + math.log10(gain_loss(target_db) / loss_b) / slope


def compression_point(compression_at, reference_dbm, start_dbm, stop_dbm, label,
                      runs=COMPRESSION_RUNS, tolerance_db=COMPRESSION_TOLERANCE_DB):
    """Available power where the gain lies 1 dB under its small-signal value.

    compression_at(power) returns the gain at that power less the small-signal gain in dB. The
    search starts at start_dbm and never runs above stop_dbm. The reference power counts as a
    point with no compression. The result is a simulated power whose compression is within
    tolerance_db of the target, never an extrapolation.
    """
    points = [(reference_dbm, 0.0)]
    power = start_dbm
    for _ in range(runs):
        compression = compression_at(power)
        points.append((power, compression))
        print(f"model: {label} gain {compression:+.4f} dB at {power:.3f} dBm", flush=True)
        if abs(compression - COMPRESSION_DB) <= tolerance_db:
            return power, compression

        # Step within the bracket once the target is passed
        # A step that leaves the bracket falls back to its midpoint.
        above = [point for point in points if point[1] > COMPRESSION_DB]
        below = [point for point in points if point[1] < COMPRESSION_DB]
        if below:
            high = min(below)
            low = max(point for point in above if point[0] < high[0])
            try:
                if low[1] < 0:
                    step = secant_step(low, high)
                else:
                    step = power_law_step(*high)
            except BenchError:
                step = math.nan
            power = step if low[0] < step < high[0] else 0.5 * (low[0] + high[0])
            continue

        # Step up towards the target
        if power >= stop_dbm:
            raise CompressionError(f"{label}: the gain never falls 1 dB under its small-signal "
                                   f"value up to {stop_dbm:g} dBm ({compression:+.3f} dB there)")
        compressing = [point for point in points[1:] if point[1] < 0]
        try:
            if len(compressing) >= 2:
                step = secant_step(*compressing[-2:])
            else:
                step = power_law_step(power, compression)
        except BenchError:
            step = math.nan
        if not step > power:
            step = power + COMPRESSION_JUMP_DB
        power = min(step, power + COMPRESSION_JUMP_DB, stop_dbm)
    raise CompressionError(f"{label}: no run within {tolerance_db} dB of {COMPRESSION_DB:g} dB "
                           f"compression after {runs} runs")


def compression_figures(runner, card, name, iip3_dbm):
    """One range's 1 dB compression point from single-tone runs of the model."""
    runs = []

    def gains_at(power):
        label = f"fe_tone_{name}_p1db_{len(runs)}"
        controls = {**RANGES[name], "tone_emf": emf_for_power(power),
                    "tone_step_ps": COMPRESSION_STEP_PS}
        work = runner.run("fe_tone.sp", label, controls, card)
        runs.append(label)
        return {channel: fit.channel_gain_db(work / "fe_tone.txt", channel, TONE_RF_HZ,
                                             TONE_IF_HZ) for channel in CHANNELS}

    small_signal = gains_at(TONE_DBM)

    def compression_at(power):
        gains = gains_at(power)
        return min(gains[channel] - small_signal[channel] for channel in CHANNELS)

    stop = COMPRESSION_STOP_DBM[name]
    start = min(max(iip3_dbm - CUBIC_IIP3_LESS_P1DB_DB, COMPRESSION_FLOOR_DBM), stop)
    power, compression = compression_point(compression_at, TONE_DBM, start, stop,
                                           f"{name} compression")
    return {f"{name}_p1db_dbm": power, f"{name}_p1db_compression_db": compression,
            f"{name}_p1db_runs": len(runs)}


def lesser(values):
    """The lesser channel's name and value."""
    name = min(values, key=values.get)
    return name, values[name]


def main():
    folder, header, netlist = environment()
    if not (ROOT / OSDI).is_file():
        raise BenchError(f"{OSDI} missing: run make model")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise BenchError("SIGNOFF_VDD not set")
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not -60 < temp < 200:
        raise BenchError("SIGNOFF_TEMP not set")
    runner = Runner(folder, header, netlist)
    bias = ["iref_ua", "id_m1_ma"]
    figures = {}

    # Run the LNA's small-signal blocks in every range
    lna = {}
    for name, controls in RANGES.items():
        work = runner.run("lna_small.sp", f"lna_small_{name}", controls)
        lna[name] = fit.read_scalars(work / "run.log",
                                     ["lna_gain", "zin_re", "zin_im", "nf_db"] + bias)

    # Run the LNA's two-tones in every range
    for name, controls in RANGES.items():
        work = runner.run("lna_twotone.sp", f"lna_twotone_{name}",
                          {**controls, "pin_dbm": LNA_TWO_TONE_DBM[name]})
        fit.read_scalars(work / "run.log", bias)
        tones = fit.fit_two_tone(work / "lna_twotone.txt", "rf_pin", "sec_diff", F1_HZ, BLOCK_F2_HZ)
        lna[name]["fit"] = tones

        # Hold the two-tone gain to the .ac gain
        gap = tones.gain / lna[name]["lna_gain"] - 1
        print(f"model: {name} LNA gain {tones.gain:.4g} from the tones, "
              f"{lna[name]['lna_gain']:.4g} from .ac, cubic {tones.cubic:.4g} on {tones.side} at "
              f"{tones.phase_deg:.1f} degrees", flush=True)
        if abs(gap) > AC_GAP:
            raise BenchError(f"{name} LNA: tone gain and .ac gain differ by {100 * gap:.1f} %")

    # Run the mixer blocks
    work = runner.run("mixer_small.sp", "mixer_small", {"gain_range": 1})
    small = fit.read_scalars(work / "run.log", ["rl_ohm", "cl_pf", "vsw_v", "if_dc_v"] + bias)
    rl = small["rl_ohm"]
    cl = small["cl_pf"] * 1e-12
    work = runner.run("mixer_twotone.sp", "mixer_twotone", {"gain_range": 1})
    fit.read_scalars(work / "run.log", bias)
    channels = {}
    for channel in CHANNELS:
        channels[channel] = fit.fit_two_tone(
            work / "mixer_twotone.txt", "sec_diff", channel, F1_HZ, BLOCK_F2_HZ,
            shift_hz=BLOCK_LO_HZ,
            load=lambda hz: fit.side_impedance(rl, cl, hz))
        result = channels[channel]
        print(f"model: mixer {channel} gain {result.gain:.4g}, cubic {result.cubic:.4g} on "
              f"{result.side} at {result.phase_deg:.1f} degrees, {1e3 * result.amplitude:.1f} mV "
              f"a tone", flush=True)
    mixer_channel, _ = lesser({channel: channels[channel].gain for channel in CHANNELS})
    mixer = channels[mixer_channel]

    # Run the whole chain on transistors
    work = runner.run("chain_tone.sp", "chain_tone", {"gain_range": 1})
    chain = fit.read_scalars(work / "run.log", bias)
    chain_gain = {channel: fit.channel_gain_db(work / "chain.txt", channel, TONE_RF_HZ, TONE_IF_HZ)
                  for channel in CHANNELS}

    # Run the cascade noise estimate on transistors
    work = runner.run(NOISE_DECK, "noise")
    noise = fit.read_scalars(work / "run.log", ["nf_cascade_db", "nf_lna_held_db", "mix_out_nv",
                                                "load_out_nv"] + bias)

    # Fit the model card
    # The model holds one input network, the high-gain range's, which is the one the noise
    # figure and the first IIP3 row are read in. The LNA's IM3 lies near quadrature to its
    # fundamental, which a real cubic can't hold, so each range's a3 is set so that the model's
    # cascade cubic has the magnitude of the blocks' complex sum.
    cubic = {name: fit.cascade_cubic(lna[name]["fit"].ratio, mixer.ratio, lna[name]["lna_gain"],
                                     mixer.cubic) for name in TONE_RANGES}
    network = fit.input_network(lna["hg"]["zin_re"], lna["hg"]["zin_im"])

    # Refer the bypass terms to that network
    # The bypass input is the attenuator, not the match, so its impedance differs. Its A and a3
    # are scaled so that the model keeps its gain from the source and its IIP3.
    bypass = fit.refer_to_network(lna["byp"]["lna_gain"], lna["byp"]["fit"].ratio, mixer.ratio,
                                  mixer.cubic, lna["byp"]["zin_re"], lna["byp"]["zin_im"],
                                  network)
    print(f"model: bypass input transfer {bypass.transfer_db:+.3f} dB against the model's "
          f"network", flush=True)
    c1 = fit.lo_fundamental(small["vsw_v"])
    parameters = {
        **network,
        "en_hg": fit.input_noise(noise["nf_lna_held_db"], network),
        "en_lg": fit.input_noise(lna["lg"]["nf_db"], network),
        "en_byp": fit.input_noise(lna["byp"]["nf_db"], network),
        "a_hg": lna["hg"]["lna_gain"], "a3_hg": cubic["hg"],
        "a_lg": lna["lg"]["lna_gain"], "a3_lg": cubic["lg"],
        "a_byp": bypass.gain, "a3_byp": bypass.cubic,
        "g_mix": fit.mixer_transconductance(mixer.gain, c1, rl, cl, F1_HZ - BLOCK_LO_HZ),
        "b3": mixer.cubic,
        "v_th": fit.LO_CROSSING_V, "v_sw": small["vsw_v"],
        "i_dc": fit.dc_sink(small["if_dc_v"], vdd, rl), "rl": rl, "cl": cl,
        "in_if": fit.output_noise_current(noise["mix_out_nv"], noise["load_out_nv"], rl, cl),
    }
    card = fit.model_card(parameters)
    print(f"model: card {card.strip()}", flush=True)

    # Run the model's single tones
    model_gain = {}
    model_pin = {}
    for name in TONE_RANGES:
        work = runner.run("fe_tone.sp", f"fe_tone_{name}",
                          {**RANGES[name], "tone_emf": TONE_EMF_V, "tone_step_ps": TONE_STEP_PS},
                          card)
        gains = {channel: fit.channel_gain_db(work / "fe_tone.txt", channel, TONE_RF_HZ,
                                              TONE_IF_HZ) for channel in CHANNELS}
        model_gain[name] = gains
        time, (pin,) = measure.read_record(work / "fe_tone.txt", ["rf_pin"])
        model_pin[name], = measure.amplitudes(time, pin, [TONE_RF_HZ])

    # Run the model's two-tones, the lesser channel's IIP3
    for name, controls in RANGES.items():
        power = TWO_TONE_DBM[name]
        work = runner.run("fe_twotone.sp", f"fe_twotone_{name}",
                          {**controls, "pin_dbm": power}, card)
        results = {}
        for channel in CHANNELS:
            levels = fit.two_tone_levels(work / "fe_twotone.txt", F1_HZ, F2_HZ, LO_HZ, channel)
            worse, lower, upper = measure.iip3_from_levels(levels, power)
            results[channel] = (worse, levels, lower <= upper)
        channel, worse = lesser({channel: results[channel][0] for channel in CHANNELS})
        _, levels, low_side = results[channel]
        side, fundamental = ("2f1-f2", "f1") if low_side else ("2f2-f1", "f2")
        figures[f"{name}_iip3_dbm"] = worse
        figures[f"{name}_iip3_q_less_i_db"] = results["if_q"][0] - results["if_i"][0]
        figures[f"{name}_twotone_pin_dbm"] = power
        figures[f"{name}_fund_dbv"] = levels[fundamental]
        figures[f"{name}_im3_dbv"] = levels[side]

    # Search each range's 1 dB compression with the model's single tone
    # A range whose gain never falls 1 dB prints no figure, so its row fails, and the bench's
    # other figures stand.
    for name in RANGES:
        try:
            figures.update(compression_figures(runner, card, name, figures[f"{name}_iip3_dbm"]))
        except CompressionError as error:
            print(f"model: error: {error}; no {name}_p1db_dbm printed", file=sys.stderr, flush=True)
            print(f"model: FAILED, {error}; no {name}_p1db_dbm printed", flush=True)

    # Run the model's noise in high gain
    work = runner.run("fe_noise.sp", "fe_noise", RANGES["hg"], card)
    densities = fit.read_scalars(work / "run.log", NOISE_DENSITIES)
    if densities["s_lna"] < -NOISE_ROUNDING * densities["s_in_held"]:
        raise BenchError(f"model noise: the output's part {densities['s_out_rest_rf']:g} V^2/Hz "
                         f"exceeds the held run's whole input noise")

    # Work out the model's noise figure
    # The model's high-gain conversion gain from the source's EMF refers its output noise, as the
    # cascade estimate does with the transistors' (doc/noise.rst).
    _, model_hg = lesser(model_gain["hg"])
    model_emf_gain = 10 ** (model_hg / 20) * model_pin["hg"] / TONE_EMF_V
    nf_db = simulated_noise_figure_db(densities["s_lna"], densities["s_out_if"], model_emf_gain)
    nf_card_db = fit.noise_figure_db(parameters["en_hg"], network, parameters["in_if"], rl, cl,
                                     model_emf_gain, temp + 273.15)

    # Collect the figures
    _, chain_hg = lesser(chain_gain)
    _, model_lg = lesser(model_gain["lg"])
    figures["hg_gain_db"] = model_hg
    figures["lg_gain_db"] = model_lg
    figures["step_db"] = model_hg - model_lg
    figures["chain_hg_gain_db"] = chain_hg
    figures["chain_q_less_i_db"] = chain_gain["if_q"] - chain_gain["if_i"]
    figures["gain_err_db"] = model_hg - chain_hg
    figures["nf_db"] = nf_db
    figures["nf_card_db"] = nf_card_db
    figures["noise_lna_nv"] = 1e9 * math.sqrt(max(densities["s_lna"], 0.0))
    figures["noise_if_nv"] = 1e9 * math.sqrt(densities["s_out_if"])
    figures["nf_cascade_db"] = noise["nf_cascade_db"]
    figures["nf_err_db"] = nf_db - noise["nf_cascade_db"]
    figures["iref_ua"] = chain["iref_ua"]
    figures["id_m1_ma"] = chain["id_m1_ma"]
    for name in RANGES:
        figures[f"lna_{name}_nf_db"] = lna[name]["nf_db"]
    figures["byp_transfer_db"] = bypass.transfer_db
    for name in RANGES:
        figures[f"lna_{name}_im3_phase_deg"] = lna[name]["fit"].phase_deg
        figures[f"lna_{name}_cubic_own"] = lna[name]["fit"].cubic
    figures["mixer_cg0"] = mixer.gain
    figures["mixer_q_less_i_db"] = 20 * math.log10(channels["if_q"].gain / channels["if_i"].gain)
    figures["mixer_im3_phase_deg"] = mixer.phase_deg
    figures["lo_c1"] = c1
    for name, value in parameters.items():
        figures[f"fit_{name}"] = value
    return figures


if __name__ == "__main__":
    try:
        results = main()
    except (BenchError, fit.FitError, measure.MeasureError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
    for figure, number in results.items():
        print(f"{figure} = {number:.6g}")
