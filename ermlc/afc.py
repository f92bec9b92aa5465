"""Band selection in closed loop with the model"""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "ermlc_afc.sv"
WRAPPER = ROOT / "benches" / "afc_loop.sv"
TOP = "ermlc_afc_loop"

REFERENCE_HZ = 32e6
PRESCALE = 16
CHANNELS = range(40)
FIRST_CHANNEL_HZ = 2402e6
CHANNEL_STEP_HZ = 2e6
MARGIN_HZ = 16e6
BITS = 3
CHANNEL_BITS = 6
COUNT_BITS = 10

# stimulus times, each away from a clk_ref edge
CLOCK_EDGE = 100e-12
RESET_RELEASE = 110e-9
START_RISE = 140e-9
START_WIDTH = 62.5e-9
SPARE_CYCLES = 4
LOGIC_DELAY = 10e-12
BIT_EDGE = 100e-12

# Step the loop at 8 ps at most, not the 4 ps of the other model runs, because d_cosim hands
# over to Icarus at every time step. The frequency moves by about 0.06 %, a fifth of a count.
MAX_STEP = 8e-12

# The error output travels as flag, because the word itself in an ngspice log voids the run.
INPUTS = ["clk_ref", "rst_n", "start", *(f"ch{bit}" for bit in reversed(range(CHANNEL_BITS))),
          "fdiv"]
OUTPUTS = [*(f"code{bit}" for bit in reversed(range(BITS))), "pre_en", "busy", "done", "flag",
           *(f"count{bit}" for bit in reversed(range(COUNT_BITS)))]
RECORDED = ["clk_ref", "rst_n", "start", "fdiv", *OUTPUTS]

PARAMETER = re.compile(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)")
TARGET = re.compile(r"target\s*<=\s*12'd(\d+)\s*\+\s*\{6'd0,\s*channel\}\s*-\s*12'\(OFFSET\)")
NEEDED = ("SETTLE_CYCLES", "WINDOW_CYCLES", "TIMEOUT_CYCLES", "OFFSET")


class LoopError(ValueError):
    """A loop input or output that can't be used."""


# logic arithmetic

def logic_parameters(path=RTL):
    """The logic's parameters and the base of its target, read from its source."""
    text = Path(path).read_text()
    found = {}
    for name, value in PARAMETER.findall(text):
        if name in found:
            raise LoopError(f"{path}: parameter {name} given twice")
        found[name] = int(value)
    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise LoopError(f"{path}: no parameter {', '.join(missing)}")
    bases = TARGET.findall(text)
    if len(bases) != 1:
        raise LoopError(f"{path}: {len(bases)} target assignments, one expected")
    found["BASE"] = int(bases[0])
    return found


def window_seconds(parameters):
    return parameters["WINDOW_CYCLES"] / REFERENCE_HZ


def predicted_count(frequency, parameters):
    """fdiv edges expected over one window from the oscillator frequency (not rounded)."""
    return frequency * window_seconds(parameters) / PRESCALE


def target(channel, parameters):
    """The logic's compare target in quarter counts."""
    if channel not in CHANNELS:
        raise LoopError(f"channel {channel} outside {CHANNELS.start} to {CHANNELS.stop - 1}")
    return parameters["BASE"] + channel - parameters["OFFSET"]


def target_hz(channel, parameters):
    """Oscillator frequency at which four times the count meets the target."""
    return target(channel, parameters) * PRESCALE / (4 * window_seconds(parameters))


def channel_hz(channel):
    return FIRST_CHANNEL_HZ + channel * CHANNEL_STEP_HZ


def check_table(frequencies):
    if sorted(frequencies) != list(range(2 ** BITS)):
        raise LoopError(f"frequencies for codes {sorted(frequencies)}, 0 to {2 ** BITS - 1} needed")
    for code, frequency in frequencies.items():
        if not (frequency > 0 and frequency < float("inf")):
            raise LoopError(f"code {code}: frequency {frequency}")


def expected_trials(frequencies, channel, parameters):
    """[(trial code, predicted count, kept)] of the successive approximation, and its code."""
    check_table(frequencies)
    goal = target(channel, parameters)
    trial, trials = 1 << (BITS - 1), []
    for bit in reversed(range(BITS)):
        count = predicted_count(frequencies[trial], parameters)
        kept = 4 * count >= goal
        trials.append((trial, count, kept))
        if not kept:
            trial &= ~(1 << bit)
        if bit:
            trial |= 1 << (bit - 1)
    return trials, trial


def distance_hz(frequencies, channel, parameters):
    """Distance from the channel's compare frequency to the nearest code's frequency."""
    check_table(frequencies)
    goal = target_hz(channel, parameters)
    return min(abs(frequency - goal) for frequency in frequencies.values())


def choose_channels(frequencies, parameters, margin=MARGIN_HZ):
    """Two channels at least MARGIN from every code's frequency. The farthest of the lower
    half and of the upper half are taken, or the two farthest where one half has none."""
    distances = {channel: distance_hz(frequencies, channel, parameters) for channel in CHANNELS}
    qualified = [channel for channel in CHANNELS if distances[channel] >= margin]
    if len(qualified) < 2:
        raise LoopError(f"{len(qualified)} channels lie {margin / 1e6:g} MHz or more from every "
                        "code's frequency, two needed")
    ranked = sorted(qualified, key=lambda channel: (-distances[channel], channel))
    middle = (CHANNELS.start + CHANNELS.stop) // 2
    lower = [channel for channel in ranked if channel < middle]
    upper = [channel for channel in ranked if channel >= middle]
    if lower and upper:
        return [lower[0], upper[0]]
    return sorted(ranked[:2])


# loop deck

def compile_logic(folder, rtl=RTL, wrapper=WRAPPER):
    """Compile the wrapper and the logic with Icarus into FOLDER and return the image."""
    image = Path(folder) / "afc_loop.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(image), str(wrapper), str(rtl)]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise LoopError("iverilog is not installed") from None
    if result.returncode != 0 or not image.is_file():
        raise LoopError(f"iverilog exit {result.returncode}: {result.stderr.strip()}")
    if result.stderr.strip():
        print(f"iverilog: {result.stderr.strip()}")
    return image


def bridge_lines(vdd):
    return [
        f".model levels adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} "
        f"rise_delay={LOGIC_DELAY:g} fall_delay={LOGIC_DELAY:g}",
        f".model tank_sign adc_bridge in_low=0 in_high=0 "
        f"rise_delay={LOGIC_DELAY:g} fall_delay={LOGIC_DELAY:g}",
        f".model toggle d_tff clk_delay={LOGIC_DELAY:g} rise_delay={LOGIC_DELAY:g} "
        f"fall_delay={LOGIC_DELAY:g} ic=0",
        f".model pins dac_bridge out_low=0 out_high={vdd:g} t_rise={BIT_EDGE:g} "
        f"t_fall={BIT_EDGE:g}",
    ]


def stop_time(parameters):
    """End of the loop run. Every trial of the logic ends within its settling, its window and
    its timeout, or raises the error output, so a calibration that has not ended by then
    never will."""
    trial = parameters["SETTLE_CYCLES"] + parameters["WINDOW_CYCLES"] + \
        parameters["TIMEOUT_CYCLES"]
    return START_RISE + (BITS * trial + SPARE_CYCLES) / REFERENCE_HZ


def loop_deck(header, card, image, channel, vdd, iref, vtune, corner, start_line):
    """The model with the corner's card, vtune held, and the logic in d_cosim for one channel."""
    if channel not in CHANNELS:
        raise LoopError(f"channel {channel} outside {CHANNELS.start} to {CHANNELS.stop - 1}")
    period = 1 / REFERENCE_HZ
    width = period / 2 - CLOCK_EDGE
    levels = [vdd * ((channel >> bit) & 1) for bit in reversed(range(CHANNEL_BITS))]
    outputs = " ".join(OUTPUTS)
    return [
        f"* ermlc band selection loop at {corner}, channel {channel}",
        f".include {header}", f".include {card}",
        f".include {ROOT / 'model' / 'ermlc_model.spice'}",
        ".options reltol=1e-5", "",
        "* supply, enable, tuning and reference as in the harness",
        f"Vsup vsup 0 {vdd:g}", "Rsup vsup vdd 0.1",
        f"Ven ens 0 {vdd:g}", "Ren ens en 1k",
        f"Vt vts 0 {vtune:g}", "Rt vts vtune 1k",
        "XCt vtune 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70",
        f"Iref iref 0 {iref:g}", "Rref iref 0 1meg",
        *(f"Rb{bit} b{bit}s b{bit} 1k" for bit in range(BITS)),
        "Rpe pes pre_en_pin 1k",
        "Xvco vdd 0 en b0 b1 b2 vtune iref outp outn ckp ckn pre_en_pin fdiv_pin ermlc",
        "XCl1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85",
        "XCl2 outn 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85",
        start_line, "",
        "* reference clock, reset, start and channel",
        f"Vclk clks 0 pulse(0 {vdd:g} 0 {CLOCK_EDGE:g} {CLOCK_EDGE:g} {width:g} {period:g})",
        f"Vrst rsts 0 pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + CLOCK_EDGE:g} {vdd:g})",
        f"Vstart starts 0 pwl(0 0 {START_RISE:g} 0 {START_RISE + CLOCK_EDGE:g} {vdd:g} "
        f"{START_RISE + START_WIDTH:g} {vdd:g} {START_RISE + START_WIDTH + CLOCK_EDGE:g} 0)",
        *(f"Vch{bit} chs{bit} 0 {level:g}"
          for bit, level in zip(reversed(range(CHANNEL_BITS)), levels)),
        "Ain [clks rsts starts " + " ".join(f"chs{bit}" for bit in reversed(range(CHANNEL_BITS)))
        + "] [clk_ref rst_n start " + " ".join(f"ch{bit}" for bit in reversed(range(CHANNEL_BITS)))
        + "] levels", "",
        "* Divide the tank's sign by 16 in four toggle stages. Each stage toggles on the rising",
        "* edge of the one before (f0/2, f0/4, f0/8, f0/16), and every stage holds while pre_en",
        "* is low, as the prescaler does.",
        "Atank [%vd(xvco.tp xvco.tn)] [f0] tank_sign",
        "Adiv1 pre_en f0 NULL NULL div2 NULL toggle",
        "Adiv2 pre_en div2 NULL NULL div4 NULL toggle",
        "Adiv3 pre_en div4 NULL NULL div8 NULL toggle",
        "Adiv4 pre_en div8 NULL NULL fdiv NULL toggle", "",
        "* logic and the bank pins",
        f"Alogic [{' '.join(INPUTS)}] [{outputs}] afc_logic",
        f".model afc_logic d_cosim simulation=\"ivlng\" sim_args=[\"{image}\"] "
        f"delay={LOGIC_DELAY:g}",
        "Apins [code2 code1 code0 pre_en] [b2s b1s b0s pes] pins",
        *bridge_lines(vdd), "",
        ".save v(vtune)",
    ]


def loop_control(osdi, channel, parameters):
    """Control lines for one transient that writes the digital nodes as a VCD file."""
    name = vcd_name(channel)
    stop = stop_time(parameters)

    # Hold trtol at its default of 7, which ngspice drops to 1 once XSPICE devices are
    # present, so the loop steps as the agreement runs do.
    return [".control", f"pre_osdi {osdi}", "set num_threads=1", "set xtrtol=7",
            f"tran 2p {stop * 1e9:.1f}n 0 {MAX_STEP * 1e12:g}p",
            f"eprvcd {' '.join(RECORDED)} > {name}", ".endc", ".end"]


def vcd_name(channel):
    return f"afc_loop_ch{channel:02d}.vcd"


# loop output

def read_vcd(path):
    """{signal: [(time in s, value)]} from a VCD file of one-bit signals, valued 0, 1, x or
    z. A missing section, an unknown code or a step back in time raises LoopError."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise LoopError(f"{path}: {exc.strerror}") from None
    scale = re.search(r"\$timescale\s+(\d+)\s*(fs|ps|ns|us|ms|s)\s+\$end", text)
    if not scale:
        raise LoopError(f"{path}: no timescale")
    unit = int(scale.group(1)) * {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6,
                                  "ms": 1e-3, "s": 1.0}[scale.group(2)]
    names = {}
    for code, name in re.findall(r"\$var\s+wire\s+1\s+(\S+)\s+(\S+)\s+\$end", text):
        if code in names or name in names.values():
            raise LoopError(f"{path}: signal {name} declared twice")
        names[code] = name
    if not names:
        raise LoopError(f"{path}: no signals declared")
    if "$enddefinitions" not in text:
        raise LoopError(f"{path}: no end of definitions")
    body = text.split("$enddefinitions", 1)[1].split("$end", 1)[1]
    events = {name: [] for name in names.values()}
    now = None
    for number, word in enumerate(body.split()):
        if word in ("$dumpvars", "$end"):
            continue
        if word.startswith("#"):
            try:
                time = int(word[1:])
            except ValueError:
                raise LoopError(f"{path}: time {word!r}") from None
            if now is not None and time < now:
                raise LoopError(f"{path}: time steps back at {word}")
            now = time
            continue
        if now is None:
            now = 0
        value, code = word[:1].lower(), word[1:]
        if not value or value not in "01xz" or code not in names:
            raise LoopError(f"{path}: value change {word!r} not understood")
        events[names[code]].append((now * unit, value))
    return events


def value_at(events, name, time):
    """Value of NAME just before TIME (the last change strictly earlier)."""
    if name not in events:
        raise LoopError(f"no signal {name} in the loop output")
    value = None
    for when, level in events[name]:
        if when >= time:
            break
        value = level
    if value is None:
        raise LoopError(f"{name} has no value before {time * 1e9:.3f} ns")
    return value


def bus_at(events, stem, bits, time):
    levels = [value_at(events, f"{stem}{bit}", time) for bit in reversed(range(bits))]
    if any(level not in "01" for level in levels):
        raise LoopError(f"{stem} is {''.join(levels)} at {time * 1e9:.3f} ns")
    return int("".join(levels), 2)


def bus_series(events, stem, bits):
    """(times, values) of a bus after each of its changes, from a known level of every bit."""
    changes = sorted((when, bit, level) for bit in range(bits)
                     for when, level in events.get(f"{stem}{bit}", []))
    if not changes:
        raise LoopError(f"no signal {stem} in the loop output")
    state, times, values = {}, [], []
    for index, (when, bit, level) in enumerate(changes):
        state[bit] = level
        if index + 1 < len(changes) and changes[index + 1][0] == when:
            continue
        if len(state) == bits and all(state[b] in "01" for b in range(bits)):
            times.append(when)
            values.append(sum(int(state[b]) << b for b in range(bits)))
    return times, values


def edges(events, name, rising=True):
    """Times at which NAME goes to 1 (or to 0), counted from a known level."""
    if name not in events:
        raise LoopError(f"no signal {name} in the loop output")
    want, found, last = ("1", "0") if rising else ("0", "1"), [], None
    for when, level in events[name]:
        if last == want[1] and level == want[0]:
            found.append(when)
        last = level
    return found


def read_loop(path):
    """Trials [(code, count)], chosen code, start-to-done time and the signals of a loop run.
    A run that never starts, never finishes, raises its error output or does not make one
    trial per bank bit raises LoopError."""
    events = read_vcd(path)
    missing = [name for name in RECORDED if name not in events]
    if missing:
        raise LoopError(f"{path}: no {', '.join(missing)}")
    flags = edges(events, "flag")
    if flags or any(level == "1" for _, level in events["flag"]):
        raise LoopError(f"{path}: the error output was set")
    starts = edges(events, "start")
    if len(starts) != 1:
        raise LoopError(f"{path}: {len(starts)} start pulses, one expected")
    begin = edges(events, "busy")
    finish = edges(events, "busy", rising=False)
    done = [when for when in edges(events, "done") if when > starts[0]]
    if not begin or not done or not finish:
        raise LoopError(f"{path}: the calibration did not finish")
    if len(begin) != 1 or len(finish) != 1:
        raise LoopError(f"{path}: busy rose {len(begin)} and fell {len(finish)} times")

    # end a trial at each code change while busy, and the last where busy falls
    changes = sorted({when for bit in range(BITS) for when, _ in events[f"code{bit}"]
                      if begin[0] < when < finish[0]})
    ends = changes + [finish[0]]
    if len(ends) != BITS:
        raise LoopError(f"{path}: {len(ends)} trials, {BITS} expected")
    trials = [(bus_at(events, "code", BITS, end), bus_at(events, "count", COUNT_BITS, end))
              for end in ends]
    code = bus_at(events, "code", BITS, done[0] + 1e-9)
    return {"trials": trials, "code": code, "cal_s": done[0] - starts[0],
            "start": starts[0], "done": done[0], "events": events}


def code_error(results):
    """The (chosen less expected) code difference of largest magnitude, first one on a tie."""
    if not results:
        raise LoopError("no loop results")
    return max((chosen - expected for chosen, expected in results), key=abs)
