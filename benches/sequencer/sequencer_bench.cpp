// Self-checking Verilator testbench of trim_seq around a model of the converter.

#include <cstdint>
#include <cstdlib>
#include <cstdio>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "Vtrim_seq.h"
#include "verilated.h"

namespace {

// Times in ps. CLK rises at multiples of the period, and CLK high is hold.
constexpr int64_t PERIOD = 4000;
constexpr int64_t HALF = PERIOD / 2;
constexpr int64_t STEP = 100;
constexpr int64_t FINE_DELAY = 3900;  // slow corner
constexpr int64_t STROBE = 2300;      // end of hold, after the sampling edge
constexpr int64_t SETTLE = PERIOD;    // code on before the sampling edge
constexpr int64_t TAP_SETTLE = 3 * PERIOD;  // tap pair on before the sampling edge
constexpr int CODE_CLOCKS = 3;
constexpr int FIRST_CODE_CLOCKS = 5;  // with the tap pair's settling
constexpr int PREAMPS = 8;
constexpr int FRAME_BITS = 41;
constexpr int SEARCH_CYCLES_MAX = 400;

struct Preamp {
    int64_t offset_uv;  // crossing at code 7.5, relative to its tap
    int64_t step_uv;    // crossing moves up by this for every code
};

struct Result {
    int code;
    bool flag;
};

bool rising_fold(int k) { return k < 4; }

// Crossing of Pk at code c is at offset + step (c - 7.5) above the tap. In units of half a
// microvolt this stays exact, so a crossing that lands on its tap is judged at or above it.
bool at_or_above(const Preamp& preamp, int code) {
    return 2 * preamp.offset_uv + preamp.step_uv * (2 * code - 15) >= 0;
}

Result expected(const Preamp& preamp) {
    if (at_or_above(preamp, 0)) return {0, true};
    for (int code = 1; code < 16; ++code)
        if (at_or_above(preamp, code)) return {code, false};
    return {15, true};
}

// Offset that puts the crossing exactly on the tap at the given code
int64_t on_tap(int code, int64_t step_uv) { return -step_uv * (2 * code - 15) / 2; }

class Bench {
public:
    Bench() : dut(new Vtrim_seq), noise(1) {}
    ~Bench() { dut->final(); }

    int failures = 0;
    int cases = 0;

    void run_case(const std::string& name, const std::vector<Preamp>& preamps,
                  int64_t interrupt_after = 0);

private:
    std::unique_ptr<Vtrim_seq> dut;
    std::mt19937 noise;
    int64_t now = 0;
    int64_t last_change = 0;
    int64_t last_tap_change = 0;
    std::vector<Preamp> chain;

    // Samples of the converter in flight
    uint32_t decided = 0;

    struct Outputs {
        uint32_t dac_code;
        int cal_en, cal_sel, trim_so, trim_done;
        bool operator!=(const Outputs& other) const {
            return dac_code != other.dac_code || cal_en != other.cal_en ||
                   cal_sel != other.cal_sel || trim_so != other.trim_so ||
                   trim_done != other.trim_done;
        }
    };

    Outputs outputs() const {
        return {dut->dac_code, dut->cal_en, dut->cal_sel, dut->trim_so, dut->trim_done};
    }

    void fail(const std::string& name, const std::string& what) {
        ++failures;
        std::fprintf(stderr, "FAIL %s at %.1f ns: %s\n", name.c_str(), now / 1000.0, what.c_str());
    }

    // FINE at the strobe of a sample. Only the observing comparator of the selected preamp
    // is modelled, every other bit is noise. The chain needs a whole clock to follow a new
    // code and the calibration path three to follow a new tap pair, so a sample taken
    // sooner after either moved gives the opposite of the settled decision. A sequencer
    // that judges too early then fails on every code it judges so, not just by chance.
    uint32_t decide(bool settled) {
        uint32_t word = noise();
        if (!dut->cal_en) return word;
        const int k = dut->cal_sel;
        const int code = (dut->dac_code >> (4 * k)) & 0xF;
        const bool settled_above = at_or_above(chain[k], code);
        const bool above = settled ? settled_above : !settled_above;
        const bool bit = rising_fold(k) ? !above : above;
        const int comparator = 8 * (k % 4);
        word &= ~(1u << comparator);
        word |= uint32_t(bit) << comparator;
        return word;
    }

    // One step of 100 ps. Returns true on a rising edge, after the outputs are settled.
    bool tick(const std::string& name) {
        now += STEP;
        const int64_t phase = now % PERIOD;

        // Converter: decision at the strobe, FINE out after its delay, and at the next
        // strobe the latches start to move, so FINE is not valid there.
        if (phase == STROBE) {
            dut->fine = noise();
            decided = decide(last_change <= now - STROBE - SETTLE &&
                             last_tap_change <= now - STROBE - TAP_SETTLE);
        }
        if (phase == FINE_DELAY) dut->fine = decided;

        const Outputs before = outputs();
        dut->clk = phase < HALF;
        dut->eval();
        const Outputs after = outputs();
        if (after.cal_en != before.cal_en || after.cal_sel != before.cal_sel) last_tap_change = now;
        if (after != before) {
            last_change = now;
            if (phase == 0) fail(name, "an output changed on the rising edge");
        }
        return phase == 0;
    }

    void cycles(const std::string& name, int count) {
        for (int i = 0; i < count * PERIOD / STEP; ++i) tick(name);
    }

    // Bench inputs move at a quarter period after a rising edge, away from both edges.
    void settle_to_quarter(const std::string& name) {
        while (now % PERIOD != HALF / 2) tick(name);
    }

    void check_normal(const std::string& name, uint32_t trim) {
        if (dut->dac_code != trim) fail(name, "dac_code is not trim in normal mode");
        if (dut->cal_en) fail(name, "cal_en high in normal mode");
        if (dut->trim_so) fail(name, "trim_so high in normal mode");
        if (dut->trim_done) fail(name, "trim_done high in normal mode");
    }
};

void Bench::run_case(const std::string& name, const std::vector<Preamp>& preamps,
                     int64_t interrupt_after) {
    ++cases;
    chain = preamps;

    // Normal mode with the tester's codes
    settle_to_quarter(name);
    dut->trim_en = 0;
    for (int i = 0; i < 4; ++i) {
        const uint32_t trim = noise();
        dut->trim = trim;
        dut->eval();
        check_normal(name, trim);
        cycles(name, 1);
        check_normal(name, trim);
    }

    // Trim mode, dropped and raised again once if asked
    dut->trim_en = 1;
    dut->eval();
    if (interrupt_after > 0) {
        cycles(name, int(interrupt_after));
        dut->trim_en = 0;
        dut->eval();
        check_normal(name, dut->trim);
        cycles(name, 2);
        settle_to_quarter(name);
        dut->trim_en = 1;
        dut->eval();
    }

    std::vector<int> frame;
    int last_sel = 0;
    int last_code = 8;
    int held_since = -1;
    int hold_clocks = FIRST_CODE_CLOCKS;
    int search_over = -1;
    int done_at = -1;
    bool start_seen = false;
    int edges = 0;
    while (edges < SEARCH_CYCLES_MAX) {
        if (!tick(name)) continue;
        ++edges;
        const int so = dut->trim_so;
        const int sel = dut->cal_sel;

        // Every code is held three clocks and the first of each preamp five, each preamp starts
        // at code 8, and codes step by one
        const int code = (dut->dac_code >> (4 * sel)) & 0xF;
        if (dut->cal_en) {
            const bool moved = sel != last_sel || code != last_code;
            if (held_since < 0 || moved) {
                if (held_since >= 0 && edges - held_since != hold_clocks)
                    fail(name, "a code was held " + std::to_string(edges - held_since) + " clocks, not " +
                                   std::to_string(hold_clocks));
                if ((held_since < 0 || sel != last_sel) && code != 8)
                    fail(name, "P" + std::to_string(sel) + " started at code " + std::to_string(code));
                if (held_since >= 0 && sel != last_sel && sel != last_sel + 1)
                    fail(name, "cal_sel skipped a preamp");
                if (held_since >= 0 && sel == last_sel && std::abs(code - last_code) != 1)
                    fail(name, "P" + std::to_string(sel) + " stepped from " + std::to_string(last_code) +
                                   " to " + std::to_string(code));
                hold_clocks = held_since < 0 || sel != last_sel ? FIRST_CODE_CLOCKS : CODE_CLOCKS;
                held_since = edges;
            }
            last_sel = sel;
            last_code = code;
        } else if (held_since >= 0 && search_over < 0) {
            search_over = edges;
            if (last_sel != 7) fail(name, "cal_en fell before P7");
            if (edges - held_since != hold_clocks)
                fail(name, "P7's last code was held " + std::to_string(edges - held_since) + " clocks, not " +
                               std::to_string(hold_clocks));
        }

        if (!start_seen) {
            if (so) {
                start_seen = true;
                if (dut->cal_en) fail(name, "start bit while cal_en is high");
            }
            if (dut->trim_done) fail(name, "trim_done before the frame");
        } else if (int(frame.size()) < FRAME_BITS - 1) {
            frame.push_back(so);
            if (dut->trim_done) fail(name, "trim_done during the frame");
        } else {
            if (!dut->trim_done) fail(name, "trim_done not high one clock after the last bit");
            if (so) fail(name, "trim_so not idle low after the frame");
            done_at = edges;
            break;
        }
    }
    if (done_at < 0) {
        fail(name, "no frame and trim_done within " + std::to_string(SEARCH_CYCLES_MAX) + " clocks");
        return;
    }

    // Results against the search rule, on the DACs and in the frame
    for (int k = 0; k < PREAMPS; ++k) {
        const Result want = expected(preamps[k]);
        const int on_dac = (dut->dac_code >> (4 * k)) & 0xF;
        int framed = 0;
        for (int b = 0; b < 4; ++b) framed |= frame[4 * k + b] << b;
        const bool flag = frame[32 + k];
        const std::string who = "P" + std::to_string(k);
        if (on_dac != want.code)
            fail(name, who + " code " + std::to_string(on_dac) + " on the DAC, want " + std::to_string(want.code));
        if (framed != want.code)
            fail(name, who + " code " + std::to_string(framed) + " in the frame, want " + std::to_string(want.code));
        if (flag != want.flag) fail(name, who + " saturation flag " + std::to_string(flag));
    }

    // Done holds, codes stay on, and the line idles low
    const uint32_t searched = dut->dac_code;
    for (int i = 0; i < 4; ++i) {
        cycles(name, 1);
        if (!dut->trim_done || dut->trim_so || dut->cal_en) fail(name, "state after done moved");
        if (dut->dac_code != searched) fail(name, "search codes left the DACs while trim_en is high");
    }

    // Dropping TRIM_EN returns to normal mode at once
    settle_to_quarter(name);
    dut->trim_en = 0;
    dut->eval();
    check_normal(name, dut->trim);
}

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    Bench bench;
    std::mt19937 draw(20261221);

    const int64_t step = 2750;
    std::vector<Preamp> chain(PREAMPS, {0, step});

    // Offsets inside the range, both folds
    const int64_t small[PREAMPS] = {1200, -800, 4100, -3900, 300, -2600, 7000, -6500};
    for (int k = 0; k < PREAMPS; ++k) chain[k] = {small[k], step};
    bench.run_case("inside", chain);

    // Crossings exactly on the tap at a chosen code
    const int on_codes[PREAMPS] = {8, 7, 9, 1, 8, 7, 9, 14};
    for (int k = 0; k < PREAMPS; ++k) chain[k] = {on_tap(on_codes[k], step), step};
    bench.run_case("on_tap", chain);

    // Low end: saturated at 0, exactly on the tap at 0, and just inside at 1
    const int64_t low[PREAMPS] = {on_tap(1, step), 60000, on_tap(0, step), 0,
                                  on_tap(1, step), on_tap(0, step), 60000, 0};
    for (int k = 0; k < PREAMPS; ++k) chain[k] = {low[k], step};
    bench.run_case("low_end", chain);

    // High end: saturated at 15, on the tap at 15, and just below it
    const int64_t high[PREAMPS] = {-60000, on_tap(15, step) - 1, 0, on_tap(15, step),
                                   on_tap(15, step), on_tap(15, step) - 1, 0, -60000};
    for (int k = 0; k < PREAMPS; ++k) chain[k] = {high[k], step};
    bench.run_case("high_end", chain);

    // Far beyond the range
    for (int k = 0; k < PREAMPS; ++k) chain[k] = {(k % 3 == 0 ? 1 : -1) * 100000, step};
    bench.run_case("beyond_range", chain);

    // Random offsets and steps, slightly wider than the range
    std::uniform_int_distribution<int64_t> offset(-25000, 25000);
    std::uniform_int_distribution<int64_t> trim_step(2100, 3400);
    for (int i = 0; i < 6; ++i) {
        for (auto& preamp : chain) preamp = {offset(draw), trim_step(draw)};
        bench.run_case("random_" + std::to_string(i), chain);
    }

    // TRIM_EN dropped in the middle of a search, then raised again
    for (auto& preamp : chain) preamp = {offset(draw), trim_step(draw)};
    bench.run_case("restart", chain, 37);

    std::printf("failures = %d\n", bench.failures);
    std::printf("cases = %d\n", bench.cases);
    return 0;
}
