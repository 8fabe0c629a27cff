import pytest

from guarsyn.logicbench import LogicError, compile_bench, figures, run_bench

SIGNALS = ["fcount_clear", "fcount_en", "busy", "ready"]

# The bench samples every output at each falling edge after the start edge, so that sample n
# holds the state after n further rising edges.
BENCH = """
`timescale 1ns / 1ps
module count_window_tb;

  logic  clk = 1'b0;
  logic  rst_n = 1'b0;
  logic  start = 1'b0;
  logic  fcount_en, fcount_clear, busy, ready;
  int    samples, restart;
  string trace [4];

  count_window #(.WindowBits(`WINDOW_BITS), .SettleCycles(`SETTLE_CYCLES), .ClearCycles(`CLEAR_CYCLES),
                 .ReadDelay(`READ_DELAY)) dut (
    .clk(clk), .rst_n(rst_n), .start(start),
    .fcount_en(fcount_en), .fcount_clear(fcount_clear), .busy(busy), .ready(ready)
  );

  always #5 clk = ~clk;

  initial begin
    if (!$value$plusargs("samples=%d", samples)) $fatal(1, "missing +samples");
    if (!$value$plusargs("restart=%d", restart)) $fatal(1, "missing +restart");
    repeat (3) @(negedge clk);
    $display("in_reset %b%b%b%b", fcount_clear, fcount_en, busy, ready);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    $display("idle %b%b%b%b", fcount_clear, fcount_en, busy, ready);
    start = 1'b1;
    @(negedge clk);
    for (int n = 0; n < samples; n++) begin
      trace[0] = {trace[0], $sformatf("%b", fcount_clear)};
      trace[1] = {trace[1], $sformatf("%b", fcount_en)};
      trace[2] = {trace[2], $sformatf("%b", busy)};
      trace[3] = {trace[3], $sformatf("%b", ready)};
      start = restart > 0 && n + 1 == restart;
      @(negedge clk);
    end
    $display("fcount_clear %s", trace[0]);
    $display("fcount_en %s", trace[1]);
    $display("busy %s", trace[2]);
    $display("ready %s", trace[3]);
    $finish;
  end

endmodule
"""

BAND_SEARCH = (8, 16, 2, 4)
GAIN_CAL = (10, 128, 2, 4)
SHORT = (3, 5, 1, 1)
ODD = (2, 7, 3, 2)


@pytest.fixture(scope="module")
def binaries(tmp_path_factory):
    folder = tmp_path_factory.mktemp("count_window")
    bench = folder / "count_window_tb.sv"
    bench.write_text(BENCH)
    built = {}
    for window_bits, settle, clear, read in (BAND_SEARCH, GAIN_CAL, SHORT, ODD):
        defines = [f"WINDOW_BITS={window_bits}", f"SETTLE_CYCLES={settle}", f"CLEAR_CYCLES={clear}",
                   f"READ_DELAY={read}"]
        name = f"count_window_{window_bits}_{settle}_{clear}_{read}.vvp"
        built[(window_bits, settle, clear, read)] = compile_bench(bench, folder / name, defines=defines)
    return built


def record(binary, samples, restart=0):
    text = run_bench(binary, [f"samples={samples}", f"restart={restart}"])
    return figures(text, ["in_reset", "idle"] + SIGNALS)


def expected(parameters, samples, restart=0):
    """Each output sample by sample, for a start before sample 0 and another before sample restart."""
    window_bits, settle, clear, read = parameters
    opened = settle + clear
    closed = opened + (1 << window_bits)
    busy = closed + read
    rows = {signal: "" for signal in SIGNALS}
    for sample in range(samples):
        step = sample - restart if 0 < restart <= sample else sample
        rows["fcount_clear"] += "1" if settle <= step < opened else "0"
        rows["fcount_en"] += "1" if opened <= step < closed else "0"
        rows["busy"] += "1" if step < busy else "0"
        rows["ready"] += "1" if step == busy - 1 else "0"
    return rows


def busy_cycles(parameters):
    window_bits, settle, clear, read = parameters
    return settle + clear + (1 << window_bits) + read


@pytest.mark.parametrize("parameters", [BAND_SEARCH, GAIN_CAL, SHORT, ODD])
def test_one_window(binaries, parameters):
    samples = busy_cycles(parameters) + 6
    traces = record(binaries[parameters], samples)
    assert traces["in_reset"] == "0000"
    assert traces["idle"] == "0000"
    assert {signal: traces[signal] for signal in SIGNALS} == expected(parameters, samples)
    assert traces["fcount_en"].count("1") == 1 << parameters[0]
    assert traces["ready"].count("1") == 1


@pytest.mark.parametrize("parameters", [BAND_SEARCH, SHORT, ODD])
@pytest.mark.parametrize("phase", ["settle", "clear", "window", "read", "ready", "idle"])
def test_start_begins_again_from_any_phase(binaries, parameters, phase):
    # The second start is seen in the sample before restart.
    window_bits, settle, clear, _ = parameters
    opened = settle + clear
    closed = opened + (1 << window_bits)
    restart = {"settle": max(1, settle // 2), "clear": opened, "window": opened + (1 << window_bits) // 2,
               "read": closed + 1, "ready": busy_cycles(parameters), "idle": busy_cycles(parameters) + 2}[phase]
    samples = restart + busy_cycles(parameters) + 4
    traces = record(binaries[parameters], samples, restart)
    assert {signal: traces[signal] for signal in SIGNALS} == expected(parameters, samples, restart)


def test_windows_back_to_back_stay_busy(binaries):
    # A start in the cycle of ready gives the next window without an idle cycle, as both callers use it.
    samples = 2 * busy_cycles(SHORT) + 2
    traces = record(binaries[SHORT], samples, busy_cycles(SHORT))
    assert traces["busy"] == "1" * (2 * busy_cycles(SHORT)) + "00"
    assert traces["ready"].count("1") == 2
    assert traces["fcount_en"].count("1") == 2 * (1 << SHORT[0])


def test_missing_argument_fails(binaries):
    with pytest.raises(LogicError):
        run_bench(binaries[SHORT], ["samples=10"])
