# ---------------------------------------------------------------------------
# receiver.py  Whole-receiver transient deck with the logic in d_cosim
# ---------------------------------------------------------------------------
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from ratwake import packets, spice

ROOT        = Path(__file__).resolve().parent.parent
COSIM       = ROOT / "build" / "cosim" / "ratwake_logic.so"
CELL_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / \
    "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
BUFFER      = "sky130_fd_sc_hd__buf_2"
CLOCK_BUFFER = "sky130_fd_sc_hd__clkbuf_4"

CARRIER_HZ       = 500e3
POINTS_PER_CYCLE = 16
ENVELOPE_EDGE    = 1e-6
PIN_RESISTANCE   = 1e3
LOGIC_INPUT_LOAD = "5f"
LOGIC_WIRE_LOAD  = "20f"
LOGIC_INPUTS     = {"din": BUFFER, "clk": CLOCK_BUFFER, "ddin": BUFFER}
INPUT_BITS       = 30
WAVEFORMS        = ["din", "en", "wu", "clk", "ddin", "xdut.voamp", "xdut.xcomparator.vthr"]


@dataclass
class Setting:
    vdd: float
    rate: int
    length_bit: int
    threshold: int
    trim: dict
    ctrim: dict
    source_amplitude: float
    source_resistance: float
    envelope: list
    codewords: list = field(default_factory=list)
    stop: float = 1e-3
    cosim: Path = COSIM
    logic_loads: bool = False


# ---------------------------------------------------------------------------
# Macro and its pins
# ---------------------------------------------------------------------------

def dut(logic_loads=False):
    """The macro, its outputs loaded as the logic's inputs load them."""
    return f"""xdut vdd 0 rf rate en trim5 trim4 trim3 trim2 trim1 trim0
+ ctrim3 ctrim2 ctrim1 ctrim0 din clk ddin ratwake
{output_loads() if logic_loads else output_capacitors()}"""


def output_capacitors():
    """A lumped capacitor on each output."""
    return f"""Cdin  din  0 {LOGIC_INPUT_LOAD}
Cclk  clk  0 {LOGIC_INPUT_LOAD}
Cddin ddin 0 {LOGIC_INPUT_LOAD}"""


def output_loads():
    """The kit input and routed wire that the logic puts on each output."""
    lines = []
    for pin, cell in LOGIC_INPUTS.items():
        lines.append(f"xinput_{pin:<4} {pin:<4} 0 0 vdd vdd {pin}_input {cell}")
        lines.append(f"Cwire_{pin:<4}  {pin:<4} 0 {LOGIC_WIRE_LOAD}")
    return "\n".join(lines)


def kit_cells(logic_loads=False):
    """The kit cells that a receiver deck instantiates."""
    names = [BUFFER]
    if logic_loads:
        names += [cell for cell in dict.fromkeys(LOGIC_INPUTS.values()) if cell not in names]
    return "".join(kit_cell(name) for name in names)


def held_pins(pins, vdd):
    """Logic pins held at a rail, for runs with no logic beside the macro."""
    return "\n".join(f"V{name.lower()} {name.lower()} 0 {vdd if level else 0}"
                     for name, level in pins.items())


# ---------------------------------------------------------------------------
# Kit cells
# ---------------------------------------------------------------------------

def kit_cell(name, library=CELL_LIBRARY):
    """One subcircuit of the kit's cell netlist, read where it lies."""
    text = Path(library).read_text()
    match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"{name} not found in {library}")
    return match.group(0) + "\n"


# ---------------------------------------------------------------------------
# Logic bridge
# ---------------------------------------------------------------------------

def input_bits(threshold, length_bit):
    """Node of each bit of the logic's input vector."""
    if not 0 <= threshold < 512:
        raise ValueError(f"threshold {threshold} does not fit 9 bits")
    bits = {0: "d_din", 1: "d_clk", 2: "d_ddin", 3: "d_rst_n",
            4: "d_high" if length_bit else "d_low"}
    for index in range(9):
        bits[5 + index] = "d_high" if (threshold >> index) & 1 else "d_low"
    for index in range(16):
        bits[14 + index] = f"d_cw{index}"
    return bits


def cosim_line(bits, width=INPUT_BITS):
    """d_cosim instance; the bridge takes each vector's top bit first."""
    missing = [index for index in range(width) if index not in bits]
    if missing:
        raise ValueError(f"logic input bits {missing} have no node")
    nodes = " ".join(bits[index] for index in reversed(range(width)))
    return f"alogic [{nodes}] [d_wu d_en] logic_core"


def codeword_sources(codewords, vdd):
    """One PWL source a codeword bit, stepping at each reprogramming time."""
    if not codewords or codewords[0][0] != 0:
        raise ValueError("the codeword must be programmed from time zero")
    lines = []
    for index in range(16):
        points = []
        for number, (time, codeword) in enumerate(codewords):
            level = vdd if (codeword >> index) & 1 else 0.0
            if number:
                points.append(f"{time:.9g} {points_level:.4g}")
                points.append(f"{time + 10e-9:.9g} {level:.4g}")
            else:
                points.append(f"0 {level:.4g}")
            points_level = level
        lines.append(f"Vcw{index} cw{index} 0 PWL({' '.join(points)})")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def deck(header, netlist, setting, waveform="receiver.txt"):
    if not Path(setting.cosim).exists():
        raise FileNotFoundError(f"{setting.cosim} is missing; run make cosim")
    vdd = setting.vdd
    step = 1.0 / (CARRIER_HZ * POINTS_PER_CYCLE)
    pins = dict(setting.trim, **setting.ctrim, RATE=setting.rate)
    pin_sources = "\n".join(
        f"V{name.lower()} {name.lower()}_drive 0 {vdd if level else 0}\n"
        f"R{name.lower()} {name.lower()}_drive {name.lower()} {PIN_RESISTANCE:g}"
        for name, level in pins.items())
    analog_inputs = ["din", "clk", "ddin", "rst_n"] + [f"cw{index}" for index in range(16)]
    digital_inputs = ["d_din", "d_clk", "d_ddin", "d_rst_n"] + [f"d_cw{index}" for index in range(16)]
    bits = input_bits(setting.threshold, setting.length_bit)
    return f"""* ratwake whole receiver
{header}
* The default reltol lets the coupled ladder gates drift under a carrier.
.option reltol=1e-4
{netlist}
{spice.parent_includes()}{kit_cells(setting.logic_loads)}

* ---------------------------------------------------------------------------
* Supply and pins
* ---------------------------------------------------------------------------

Vdd  vdd_source 0 {vdd}
Rdd  vdd_source vdd 1
{pin_sources}

* ---------------------------------------------------------------------------
* Carrier through the match's equivalent source resistance
* ---------------------------------------------------------------------------

Venvelope envelope 0 PWL({packets.pwl_text(setting.envelope)})
Bcarrier  carrier 0 V = v(envelope) * {setting.source_amplitude:.6g} * sin(6.283185307 * {CARRIER_HZ:g} * time)
Rsource   carrier rf {setting.source_resistance:.6g}

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------

{dut(setting.logic_loads)}

* ---------------------------------------------------------------------------
* Logic
* ---------------------------------------------------------------------------

Vrst_n rst_n 0 PWL(0 0 10u 0 10.1u {vdd})
{codeword_sources(setting.codewords, vdd)}
Vhigh  high 0 {vdd}
abridge_in [{' '.join(analog_inputs)} high 0] [{' '.join(digital_inputs)} d_high d_low] logic_in
.model logic_in adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g}
{cosim_line(bits)}
.model logic_core d_cosim simulation="{setting.cosim}"
abridge_out [d_en d_wu] [en_logic wu_logic] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
xbuffer_en en_logic 0 0 vdd vdd en {BUFFER}
xbuffer_wu wu_logic 0 0 vdd vdd wu {BUFFER}
Cwu wu 0 10f

* ---------------------------------------------------------------------------
* Transient
* ---------------------------------------------------------------------------

.control
set num_threads=1
save din clk ddin en wu xdut.voamp xdut.xcomparator.vthr
tran {step:.6g} {setting.stop:.6g} 0 {step:.6g}
wrdata {waveform} {' '.join(WAVEFORMS)}
.endc
.end
"""
