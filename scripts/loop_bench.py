"""Closed loop at one corner: preset from the blocks, settling run, then ten cycles on transistors."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy

import lockcheck

ROOT = Path.cwd()
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"

REF_PERIOD = 20e-9
RATIO = 20.0
TARGET_HZ = RATIO / REF_PERIOD
STEP = 1 / (TARGET_HZ * 50)           # 50 steps a cycle of the ring
SETTLE_STEP = 100e-12                 # no analog oscillator in the settling run; edges set the step
PHASE_ERROR = 2e-9                    # reference leads the first feedback edge
SETTLE_TIME = 4e-6
CHECK_CYCLES = 10
CHECK_ERROR = 0.5e-9                  # reference lead at the start of the transistor check
PUMP_AFTER_REFERENCE = 3e-9           # pump enable after the check's first reference edge
SIGN_THRESHOLD = 0.1e-9               # above the 60 ps static error, so the sign is the error's
LATENCY = 1                           # periods from a modulus launch to its count
# The triangle's frequency ramp leaves a tracking lag of 170 ps at tt and about 280 ps at ss
# (lower Icp and Kvco), so lock holds the residual within half a VCO period.
LOCK_BOUND = 500e-12
HOLD_CYCLES = 50                      # one microsecond of reference cycles
RING_START = 20e-9
RESET_TIME = 2.1e-9                   # the logic leaves reset here and logs every edge after it
FIT_POINTS = 7                        # vctrl points of the oscillator fit across the window

BLOCKS = ("bias", "pfd", "cp", "lpf", "vwin", "ring", "buffer", "sensor", "divider")
CORNERS = {
    "tt": ("tt", "typ", "typ", "typ", "tt", 1.2, 25),
    "ss": ("ss", "wcs", "wcs", "wcs", "ss", 1.14, 125),
    "ff": ("ff", "bcs", "bcs", "bcs", "ff", 1.26, -40),
}
DIVIDER_BEHAVIOURAL = False


class BenchError(Exception):
    pass


def vdd():
    return float(os.environ["SIGNOFF_VDD"])


def level(on):
    return "hi" if on else "lo"


# DECK PARTS

def includes(core=True):
    # The cells' netlist carries only the kit cells that the blocks use, so the kit's library
    # follows it for the drivers; its second copies of those cells are ignored.
    lines = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {STDCELLS}"]
    if core and not DIVIDER_BEHAVIOURAL:
        lines.append(f".include {ROOT / 'circuits/divider.spice'}")
    if core:
        lines.append(f".include {ROOT / 'circuits/goasc_core.spice'}")
    return "\n".join(lines)


def supplies_and_reference(ref_delay):
    return f"""* SUPPLIES
* The drivers have their own supply, so the core's current is the IP's alone.
vcore vdd_core 0 {vdd()}
vdrv vdd_drv 0 {vdd()}

* REFERENCE
vref ref_src 0 pulse(0 {vdd()} {ref_delay} 100p 100p {REF_PERIOD / 2 - 100e-12} {REF_PERIOD})
rref ref_src ref_in 50
xref ref_clk ref_in vdd_drv 0 sg13g2_buf_4

* CONTROLS
* Static codes come from kit tie cells, which cost the solver far less than buffers.
xhi hi vdd_drv 0 sg13g2_tiehi
xlo lo vdd_drv 0 sg13g2_tielo"""


def ring_enable(start):
    return f"""* The ring starts from its enable edge, not from the metastable operating point.
vring ring_src 0 pwl(0 0 {start} 0 {start + 0.1e-9} {vdd()})
rring ring_src ring_in 50
xring_en ring_en ring_in vdd_drv 0 sg13g2_buf_1"""


def pump_enable(start):
    """Pump enable through a kit buffer at start, or held off with None."""
    if start is None:
        return "vpump cp_en 0 0"
    return f"""vpump pump_src 0 pwl(0 0 {start} 0 {start + 0.1e-9} {vdd()})
rpump pump_src pump_in 50
xpump_en cp_en pump_in vdd_drv 0 sg13g2_buf_1"""


def logic_reset():
    return f"""vrst rst_src 0 pwl(0 0 {RESET_TIME - 0.1e-9} 0 {RESET_TIME} {vdd()})
rrst rst_src rst_in 50
xrst rst_n rst_in vdd_drv 0 sg13g2_buf_1"""


def image(name):
    """The image, linked into the run folder: ngspice lowers the case of d_cosim paths."""
    path = ROOT / "build/rtl" / name
    if not path.is_file():
        raise BenchError(f"{path} is missing: run make rtl")
    link = Path(os.environ["SIGNOFF_DIR"]) / name.lower()
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(path)
    return link.name


def cosim_lines():
    """Triangle, modulator and modulus in Icarus, clocked by fb_clk, into the divider through kit buffers."""
    if DIVIDER_BEHAVIOURAL:
        return "\n".join(f"rm{bit} m{bit} 0 1e6" for bit in range(5))
    drivers = "\n".join(f"xm{bit} m{bit} m{bit}_drv vdd_drv 0 sg13g2_buf_1" for bit in range(5))
    # Bridge delays stay off whole multiples of the step, which stop the run.
    return f"""{logic_reset()}
alogic_in [rst_n fb_clk] [d_rst_n d_fb] logic_in
alogic [d_rst_n d_fb] [d_m4 d_m3 d_m2 d_m1 d_m0] logic
alogic_out [d_m4 d_m3 d_m2 d_m1 d_m0] [m4_drv m3_drv m2_drv m1_drv m0_drv] logic_out
.model logic_in adc_bridge in_low={vdd() / 2} in_high={vdd() / 2} rise_delay=13p fall_delay=13p
.model logic d_cosim simulation="ivlng" sim_args=["{image('goasc_fb_cosim.vvp')}"] delay=17p
.model logic_out dac_bridge out_low=0 out_high={vdd()} t_rise=47p t_fall=47p
{drivers}"""


def analysis(stop, waves, vectors, start_current, step=STEP):
    return f""".options method=trap
.tran {step} {stop} 0 {step}
.control
set num_threads=1
run
let clk_fb = {vectors['clk_fb']}
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata {waves} v(ref_clk) v(fb_clk) clk_fb v(vctrl)
meas tran core_current avg i(vcore) from={start_current} to={stop}
echo "core_current_a = $&core_current"
quit
.endc
.end
"""


def core_deck(band, vctrl, pump_start, stop, ref_delay, waves, start_current):
    """The whole core on transistors with its drivers and loads, band and vctrl preset."""
    bits = " ".join(level((band >> bit) & 1) for bit in range(6))
    return f"""* goasc core on transistors
{includes()}

{supplies_and_reference(ref_delay)}
{ring_enable(RING_START)}
{pump_enable(pump_start)}

* LOGIC
{cosim_lines()}

* CORE
xcore vdd_core 0 ref_clk hi cp_en lo ring_en hi
+ {bits} lo lo lo hi m0 m1 m2 m3 m4
+ fb_clk clk_out clk_out_b vctrl vctrl_low vctrl_high duty_high goasc_core

* LOADS
xload_p clk_out 0 cap_cmim w=11.5u l=11.5u
xload_n clk_out_b 0 cap_cmim w=11.5u l=11.5u
xlow_in vctrl_low 0 cparasitic c=3f
xhigh_in vctrl_high 0 cparasitic c=3f
xduty_in duty_high 0 cparasitic c=3f

* A detector flop can leave the operating point latched high, so reset starts asserted.
.ic v(vctrl)={vctrl} v(xcore.xlpf.nzero)={vctrl} v(xcore.xpfd.rst_b)=0
.save v(ref_clk) v(fb_clk) v(xcore.clk_fb) v(vctrl) i(vcore)
{analysis(stop, waves, {'clk_fb': 'v(xcore.clk_fb)'}, start_current)}"""


def probe_deck(band, vctrl, waves):
    """Bias, ring and buffer alone, the buffer's clk_fb loaded as by the divider's first cell."""
    bits = " ".join(level((band >> bit) & 1) for bit in range(6))
    return f"""* goasc ring probe
{includes(core=False)}

{supplies_and_reference(1.0)}
{ring_enable(1e-9)}

xbias vdd_core 0 hi icp_ref ibias_vco ibias_aux bias
xicp icp_ref icp_ref 0 0 sg13_lv_nmos w=2u l=1u
xring vdd_core 0 vctrl_in ibias_vco {bits} ring_en ring_out ring
xbuffer vdd_core 0 ring_out lo lo lo hi hi clk_out clk_out_b clk_fb buffer
xload_fb clk_fb 0 cparasitic c=10f
xload_p clk_out 0 cap_cmim w=11.5u l=11.5u
xload_n clk_out_b 0 cap_cmim w=11.5u l=11.5u
vctrl vctrl_src 0 {vctrl}
rctrl vctrl_src vctrl_in 1k
.options method=trap
.tran {STEP} 31n 0 {STEP}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata {waves} v(clk_fb)
quit
.endc
.end
"""


def settle_deck(fit, vctrl, divider_delay, ref_delay, waves, stop):
    """Detector, pump, filter, bias and vwin on transistors; oscillator and divider fitted to them."""
    controls, frequencies = fit
    cntl = " ".join(f"{value:.5g}" for value in controls)
    freq = " ".join(f"{value:.6g}" for value in frequencies)
    return f"""* goasc settling run
{includes(core=False)}

{supplies_and_reference(ref_delay)}

* TRANSISTOR BLOCKS
xbias vdd_core 0 hi icp_ref ibias_vco ibias_aux bias
xpfd vdd_core 0 ref_clk fb_clk up up_b dn dn_b pfd
* The fitted divider stays quiet in reset, so the pump can run from the operating point.
xcp vdd_core 0 icp_ref up up_b dn dn_b hi vctrl cp
xlpf vdd_core 0 vctrl lo lpf
xvwin vdd_core 0 vctrl ref_clk ibias_aux vctrl_low vctrl_high vwin
xring_load ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=1u
xw_vctrl vctrl 0 cparasitic c=12f
xw_up up 0 cparasitic c=2f
xw_up_b up_b 0 cparasitic c=2f
xw_dn dn 0 cparasitic c=2f
xw_dn_b dn_b 0 cparasitic c=2f
xw_fb fb_clk 0 cparasitic c=10f
xlow_in vctrl_low 0 cparasitic c=3f
xhigh_in vctrl_high 0 cparasitic c=3f

* OSCILLATOR, FITTED TO THE RING AT THIS CORNER AND BAND
aosc vctrl vco_d oscillator
.model oscillator d_osc cntl_array=[{cntl}] freq_array=[{freq}] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p

* DIVIDER AND LOGIC IN ONE IMAGE, DELAY FITTED TO THE CELLS
{logic_reset()}
areset_in [rst_n] [d_rst_n] logic_in
adivider [d_rst_n vco_d] [fb_d] divider
aout [fb_d vco_d] [fb_clk vco] logic_out
.model logic_in adc_bridge in_low={vdd() / 2} in_high={vdd() / 2} rise_delay=13p fall_delay=13p
.model divider d_cosim simulation="ivlng" sim_args=["{image('divider_model.vvp')}"] delay={divider_delay:.4g}
.model logic_out dac_bridge out_low=0 out_high={vdd()} t_rise=47p t_fall=47p

.ic v(vctrl)={vctrl} v(xlpf.nzero)={vctrl} v(xpfd.rst_b)=0
.save v(ref_clk) v(fb_clk) v(vco) v(vctrl) i(vcore)
{analysis(stop, waves, {'clk_fb': 'v(vco)'}, stop * 0.75, SETTLE_STEP)}"""


# RUNS

def ngspice(name, text):
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / name).write_text(text)
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {OSDI / model}" for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    run = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\s*error", run.stdout + run.stderr, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed on {name}; see {folder / (name + '.log')}")
    return run.stdout


def printed(output, name):
    found = re.findall(rf"^{name} = (\S+)", output, re.MULTILINE)
    if not found:
        raise BenchError(f"the run printed no {name}")
    return float(found[-1])


def edges_of(waves, column, after=0.0):
    columns = lockcheck.read_wrdata(waves, ["time", column])
    edges = lockcheck.rising_edges(columns["time"], columns[column], vdd() / 2)
    return edges[edges > after]


def ring_frequency(band, vctrl):
    folder = Path(os.environ["SIGNOFF_DIR"])
    ngspice("probe.sp", probe_deck(band, vctrl, folder / "probe.txt"))
    edges = edges_of(folder / "probe.txt", "v(clk_fb)", after=11e-9)
    if len(edges) < 8:
        raise BenchError(f"the ring gave {len(edges)} edges at band {band}, vctrl {vctrl:.3f}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def preset():
    """Band nearest the target at vdd/2, the ring's curve there, and the preset vctrl.

    Each half of the code, below and above the current-range bit, rises with the code, but the
    step at the bit falls, so each half gets its own binary search.
    """
    middle = vdd() / 2
    measured = {}
    for low, high in ((32, 63), (0, 31)):
        while low < high:
            band = (low + high) // 2
            measured[band] = ring_frequency(band, middle)
            if measured[band] < TARGET_HZ:
                low = band + 1
            else:
                high = band
        for band in {low, max(low - 1, 0 if low < 32 else 32)}:
            if band not in measured:
                measured[band] = ring_frequency(band, middle)
    band = min(measured, key=lambda code: abs(measured[code] - TARGET_HZ))

    controls = numpy.linspace(vdd() / 3, 2 * vdd() / 3, FIT_POINTS)
    frequencies = numpy.array([measured[band] if abs(v - middle) < 1e-9 else ring_frequency(band, v) for v in controls])
    if numpy.any(numpy.diff(frequencies) <= 0):
        raise BenchError(f"the ring's curve at band {band} does not rise with vctrl: {frequencies}")
    vctrl = float(numpy.interp(TARGET_HZ, frequencies, controls))
    kvco = float(numpy.interp(vctrl, controls[1:], numpy.diff(frequencies) / numpy.diff(controls)))
    return band, vctrl, kvco, (controls, frequencies)


def transistor_start(band, vctrl):
    """Feedback edge to align with, past the divider's first period from its random start, and
    the divider's delay, with the pump off."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    waves = folder / "start.txt"
    ngspice("start.sp", core_deck(band, vctrl, None, RING_START + 65e-9, 1.0, waves, RING_START + 20e-9))
    feedback = edges_of(waves, "v(fb_clk)", after=RESET_TIME)
    ring = edges_of(waves, "clk_fb")
    if len(feedback) < 3:
        raise BenchError(f"the divider gave {len(feedback)} edges in the first 65 ns of the ring")
    if feedback[0] < RING_START:
        raise BenchError(f"the divider gave an edge at {feedback[0] * 1e9:.2f} ns, before the ring started")
    earlier = ring[ring < feedback[2]]
    if len(earlier) == 0:
        raise BenchError("no ring edge ahead of the feedback edge")
    return feedback[2], feedback[2] - earlier[-1]


def settle(fit, vctrl, divider_delay, folder):
    """Behavioural oscillator and divider: find the first feedback edge, then settle from the phase error."""
    waves = folder / "settle.txt"
    ngspice("settle_start.sp", settle_deck(fit, vctrl, divider_delay, 1.0, waves, 100e-9))
    first = edges_of(waves, "v(fb_clk)", after=RESET_TIME)
    if len(first) == 0:
        raise BenchError("the fitted divider gave no edge")
    ngspice("settle.sp", settle_deck(fit, vctrl, divider_delay, first[0] - PHASE_ERROR, waves, SETTLE_TIME))
    log = (folder / "modulus.log").replace(folder / "settle_modulus.log")
    trace, result = lockcheck.measure(waves, log, LATENCY, LOCK_BOUND, HOLD_CYCLES, RESET_TIME)
    columns = lockcheck.read_wrdata(waves, ["time", "v(vctrl)"])
    with open(folder / "lock.csv", "w") as table:
        table.write("time_s,residual_s\n")
        for edge, residual in zip(trace["time"], trace["residual"]):
            table.write(f"{edge:.6e},{residual:.6e}\n")
    return result, float(columns["v(vctrl)"][-1])


def check(band, vctrl, first, folder):
    """Ten reference cycles on transistors from lock: right counts and corrections of the right sign.

    The pump acts on the raw phase error, modulator steps included, so in every cycle whose
    error is well clear of the static offset vctrl must step the way that error asks.
    """
    waves = folder / "check.txt"
    stop = first + (CHECK_CYCLES + 0.5) * REF_PERIOD
    # Feedback edges from the divider's random first period leave the detector's dn set, and
    # the first reference edge clears it with a reset, so the pump starts after that reset.
    enable = first - CHECK_ERROR + PUMP_AFTER_REFERENCE
    output = ngspice("check.sp", core_deck(band, vctrl, enable, stop, first - CHECK_ERROR, waves, first))
    log = (folder / "modulus.log").replace(folder / "check_modulus.log")
    trace, result = lockcheck.measure(waves, log, LATENCY, 10 * CHECK_ERROR, CHECK_CYCLES - 2, RESET_TIME)
    columns = lockcheck.read_wrdata(waves, ["time", "v(vctrl)"])
    steps = []
    for edge, error in zip(trace["time"], trace["phase_error"]):
        if edge < enable or abs(error) < SIGN_THRESHOLD:
            continue
        before = min(edge, edge - error) - 0.2e-9
        after = max(edge, edge - error) + 1.5e-9
        step = numpy.interp(after, columns["time"], columns["v(vctrl)"]) - numpy.interp(before, columns["time"], columns["v(vctrl)"])
        steps.append((error, step))
    wrong = sum(1 for error, step in steps if (error > 0) != (step > 0))
    return result["count_errors"], steps, wrong, -printed(output, "core_current_a") * vdd()


def standalone(corner, behavioural):
    """Run folder, header and netlist for a run outside signoff, some core blocks behavioural."""
    global DIVIDER_BEHAVIOURAL
    unknown = set(behavioural) - set(BLOCKS)
    if unknown or corner not in CORNERS:
        sys.exit(f"loop bench: unknown corner {corner} or blocks {sorted(unknown)}")
    tag = "-".join(["behavioural"] + sorted(behavioural)) if behavioural else "transistors"
    folder = ROOT / "build/loop" / f"{corner}-{tag}"
    folder.mkdir(parents=True, exist_ok=True)
    mos, res, cap, hbt, dio, supply, temp = CORNERS[corner]
    models = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
    (folder / "header.spice").write_text("\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{mos}", f".lib {models}/cornerMOShv.lib mos_{mos}",
        f".lib {models}/cornerRES.lib res_{res}", f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}", f".lib {models}/cornerDIO.lib dio_{dio}",
        f".temp {temp}", f".param vdd={supply}", ""]))
    parts = [f".include {STDCELLS}"]
    for block in BLOCKS:
        if block == "divider":
            parts += [f".include {ROOT / 'circuits' / cell}.spice" for cell in ("div23_tspc", "div23")]
            continue
        folder_of = ROOT / ("model/behavioural" if block in behavioural else "circuits")
        name = "others" if block in behavioural and block in ("bias", "vwin", "sensor") else block
        line = f".include {folder_of / name}.spice"
        if line not in parts:
            parts.append(line)
    if "divider" in behavioural:
        parts.append(f".include {ROOT / 'model/behavioural/divider.spice'}")
    (folder / "netlist.spice").write_text("\n".join(parts) + "\n")
    os.environ.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                      SIGNOFF_NETLIST=str(folder / "netlist.spice"), SIGNOFF_VDD=str(supply),
                      SIGNOFF_CORNER=corner, SIGNOFF_TEMP=str(temp))
    DIVIDER_BEHAVIOURAL = "divider" in behavioural


def behavioural_loop(folder):
    """The whole core with some blocks behavioural, for closing the loop block by block."""
    band, vctrl = 32, vdd() / 2
    first, _ = transistor_start(band, vctrl)
    waves = folder / "loop.txt"
    ngspice("loop.sp", core_deck(band, vctrl, first - PHASE_ERROR - 1e-9, SETTLE_TIME, first - PHASE_ERROR, waves, SETTLE_TIME * 0.75))
    _, result = lockcheck.measure(waves, folder / "modulus.log", LATENCY, LOCK_BOUND, HOLD_CYCLES, RESET_TIME)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


def main():
    started = time.time()
    if "SIGNOFF_NETLIST" not in os.environ:
        arguments = sys.argv[1:]
        corner = arguments[arguments.index("--corner") + 1] if "--corner" in arguments else "tt"
        behavioural = []
        if "--behavioural" in arguments:
            listed = arguments[arguments.index("--behavioural") + 1]
            behavioural = list(BLOCKS) if listed == "all" else listed.split(",")
        standalone(corner, behavioural)
        if behavioural:
            try:
                behavioural_loop(Path(os.environ["SIGNOFF_DIR"]))
            except (BenchError, lockcheck.MeasurementError) as error:
                sys.exit(f"loop bench: {error}")
            return
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        band, vctrl, kvco, fit = preset()
        _, divider_delay = transistor_start(band, vctrl)
        settled, vctrl_settled = settle(fit, vctrl, divider_delay, folder)

        # The divider's first period depends on the operating point, so the check's reference
        # is aligned by a start run from the same settled vctrl.
        first, _ = transistor_start(band, vctrl_settled)
        count_errors, steps, wrong, power = check(band, vctrl_settled, first, folder)
    except (BenchError, lockcheck.MeasurementError) as error:
        sys.exit(f"loop bench: {error}")

    right_sign = int(len(steps) >= 3 and wrong == 0)
    locked = int(settled["locked"] and count_errors == 0 and right_sign)
    cpu = os.times()
    print(f"band = {band}")
    print(f"vctrl_preset = {vctrl:.4f}")
    print(f"vctrl_settled = {vctrl_settled:.4f}")
    print(f"kvco_per_f = {kvco / TARGET_HZ:.4f}")
    print(f"divider_delay_ps = {divider_delay * 1e12:.1f}")
    for name, value in settled.items():
        if value == value:
            print(f"settle_{name} = {value:.6g}")
    print(f"check_count_errors = {count_errors}")
    print(f"check_sign_cycles = {len(steps)}")
    print(f"check_sign_wrong = {wrong}")
    print(f"locked = {locked}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"cpu_s = {cpu.children_user + cpu.children_system + cpu.user + cpu.system:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")


if __name__ == "__main__":
    main()
