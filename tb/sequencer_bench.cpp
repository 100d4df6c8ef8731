// =============================================================================
// sequencer_bench.cpp    self-checking Verilator bench, sram_sequencer
// =============================================================================

#include <cstdint>
#include <cstdio>
#include <memory>
#include <random>

#include "Vsram_sequencer.h"
#include "verilated.h"

namespace {

constexpr uint32_t RANDOM_SEED    = 20240611;
constexpr int      RANDOM_CYCLES  = 2000;
constexpr int      REPORTED_LIMIT = 20;

// -----------------------------------------------------------------------------
// Port values
// -----------------------------------------------------------------------------
struct Inputs {
    bool     rst_n = false;
    bool     en    = false;
    bool     we    = false;
    bool     speed = false;
    uint32_t addr  = 0;
    uint32_t din   = 0;
};

struct Outputs {
    uint32_t addr_q  = 0;
    uint32_t din_q   = 0;
    bool     we_q    = false;
    bool     speed_q = false;
    bool     pre_n   = false;
    bool     wl_en   = false;

    bool registers_equal(const Outputs &other) const {
        return addr_q == other.addr_q && din_q == other.din_q &&
               we_q == other.we_q && speed_q == other.speed_q;
    }
};

// -----------------------------------------------------------------------------
// Reference model
// -----------------------------------------------------------------------------
// Written from the port behaviour alone: an enabled rising edge loads the
// access registers and opens the window, the next falling edge closes it, and
// reset clears everything at once.
class ReferenceModel {
public:
    const Outputs &outputs() const { return state; }

    void reset() { state = Outputs{}; }

    void rising_edge(const Inputs &in) {
        if (!in.rst_n)
            return reset();
        if (!in.en)
            return;
        state.addr_q  = in.addr & 0xF;
        state.din_q   = in.din & 0xFFFF;
        state.we_q    = in.we;
        state.speed_q = in.speed;
        state.pre_n   = true;
        state.wl_en   = true;
    }

    void falling_edge(const Inputs &in) {
        if (!in.rst_n)
            return reset();
        state.pre_n = false;
        state.wl_en = false;
    }

private:
    Outputs state;
};

// -----------------------------------------------------------------------------
// Bench
// -----------------------------------------------------------------------------
enum class Event { InputChange, RisingEdge, FallingEdge };

class Bench {
public:
    explicit Bench(VerilatedContext *context)
        : dut(new Vsram_sequencer{context}), random(RANDOM_SEED) {
        dut->clk = 0;
        apply();
    }

    ~Bench() { dut->final(); }

    uint64_t failures = 0;
    uint64_t checks   = 0;

    // Stimulus steps
    void set(const Inputs &next) {
        Outputs before = read();
        in = next;
        apply();
        if (!in.rst_n)
            model.reset();
        check_event(Event::InputChange, before);
    }

    void rise() {
        Outputs before = read();
        dut->clk = 1;
        dut->eval();
        model.rising_edge(in);
        check_event(Event::RisingEdge, before);
    }

    void fall() {
        Outputs before = read();
        dut->clk = 0;
        dut->eval();
        model.falling_edge(in);
        check_event(Event::FallingEdge, before);
    }

    // One cycle with new inputs in each phase.
    void cycle(const Inputs &high_phase, const Inputs &low_phase) {
        rise();
        set(high_phase);
        fall();
        set(low_phase);
    }

    Inputs random_inputs(bool rst_n) {
        Inputs next;
        next.rst_n = rst_n;
        next.en    = chance(0.7);
        next.we    = chance(0.5);
        next.speed = chance(0.5);
        next.addr  = random() & 0xF;
        next.din   = random() & 0xFFFF;
        return next;
    }

    bool chance(double probability) {
        return std::uniform_real_distribution<double>(0.0, 1.0)(random) < probability;
    }

    const Inputs &inputs() const { return in; }

private:
    std::unique_ptr<Vsram_sequencer> dut;
    std::mt19937                     random;
    ReferenceModel                   model;
    Inputs                           in;
    uint64_t                         edges = 0;

    void apply() {
        dut->rst_n = in.rst_n;
        dut->en    = in.en;
        dut->we    = in.we;
        dut->speed = in.speed;
        dut->addr  = in.addr;
        dut->din   = in.din;
        dut->eval();
    }

    Outputs read() const {
        Outputs out;
        out.addr_q  = dut->addr_q;
        out.din_q   = dut->din_q;
        out.we_q    = dut->we_q;
        out.speed_q = dut->speed_q;
        out.pre_n   = dut->pre_n;
        out.wl_en   = dut->wl_en;
        return out;
    }

    void expect(bool condition, const char *what) {
        ++checks;
        if (condition)
            return;
        ++failures;
        if (failures <= REPORTED_LIMIT)
            std::fprintf(stderr, "edge %llu: %s\n",
                         static_cast<unsigned long long>(edges), what);
    }

    void check_event(Event event, const Outputs &before) {
        if (event != Event::InputChange)
            ++edges;
        Outputs now      = read();
        Outputs expected = model.outputs();

        // Model comparison, every output
        expect(now.addr_q == expected.addr_q, "addr_q differs from the model");
        expect(now.din_q == expected.din_q, "din_q differs from the model");
        expect(now.we_q == expected.we_q, "we_q differs from the model");
        expect(now.speed_q == expected.speed_q, "speed_q differs from the model");
        expect(now.pre_n == expected.pre_n, "pre_n differs from the model");
        expect(now.wl_en == expected.wl_en, "wl_en differs from the model");

        // Reset clears every output
        if (!in.rst_n) {
            expect(!now.pre_n && !now.wl_en, "window open during reset");
            expect(now.addr_q == 0 && now.din_q == 0 && !now.we_q,
                   "access registers not cleared by reset");
            expect(!now.speed_q, "speed_q not robust during reset");
            return;
        }

        switch (event) {
        case Event::InputChange:
            expect(now.registers_equal(before) && now.pre_n == before.pre_n &&
                       now.wl_en == before.wl_en,
                   "output moved between clock edges");
            break;

        case Event::RisingEdge:
            if (in.en) {
                expect(now.pre_n && now.wl_en, "window not opened by an enabled edge");
            } else {
                expect(!now.pre_n && !now.wl_en, "window opened with en low");
                expect(now.registers_equal(before), "registers loaded with en low");
            }
            break;

        case Event::FallingEdge:
            expect(!now.pre_n && !now.wl_en, "window not closed by the falling edge");
            expect(now.registers_equal(before), "registers moved on the falling edge");
            break;
        }
    }
};

// -----------------------------------------------------------------------------
// Directed cases
// -----------------------------------------------------------------------------
void directed(Bench &bench) {
    Inputs held;
    held.rst_n = false;
    held.en    = true;
    held.we    = true;
    held.speed = true;
    held.addr  = 0xA;
    held.din   = 0xFFFF;

    // Reset held through enabled cycles
    bench.set(held);
    for (int i = 0; i < 3; ++i)
        bench.cycle(held, held);

    // Writes at every address, released in the low phase
    for (uint32_t address = 0; address < 16; ++address) {
        Inputs write = held;
        write.rst_n  = true;
        write.addr   = address;
        write.din    = 0x5A5Au ^ (address * 0x1111u);
        write.speed  = address & 1;
        if (address == 0)
            bench.set(write);
        bench.cycle(write, write);
    }

    // Idle cycles with changing inputs
    for (uint32_t i = 0; i < 4; ++i) {
        Inputs idle = bench.random_inputs(true);
        idle.en = false;
        bench.cycle(idle, idle);
    }

    // Reset asserted while the window is open
    Inputs read = bench.inputs();
    read.en    = true;
    read.we    = false;
    read.speed = true;
    read.addr  = 0xF;
    bench.set(read);
    bench.rise();
    Inputs reset = read;
    reset.rst_n  = false;
    bench.set(reset);

    // Released in the high phase, so the falling edge sees a cleared window
    bench.set(read);
    bench.fall();
    bench.set(read);

    // Back-to-back reads in both modes
    for (uint32_t i = 0; i < 8; ++i) {
        Inputs next = read;
        next.addr   = i & 1 ? 0x0 : 0xF;
        next.speed  = i < 4;
        bench.cycle(next, next);
    }
}

// -----------------------------------------------------------------------------
// Random cycles
// -----------------------------------------------------------------------------
// Reset is asserted and released at random phases, never on an edge.
void random_cycles(Bench &bench) {
    bool rst_n = true;
    for (int i = 0; i < RANDOM_CYCLES; ++i) {
        bench.rise();
        if (rst_n ? bench.chance(0.03) : bench.chance(0.4))
            rst_n = !rst_n;
        bench.set(bench.random_inputs(rst_n));
        bench.fall();
        if (rst_n ? bench.chance(0.03) : bench.chance(0.4))
            rst_n = !rst_n;
        bench.set(bench.random_inputs(rst_n));
    }
}

}  // namespace

int main(int argc, char **argv) {
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);

    uint64_t failures = 0;
    uint64_t checks   = 0;
    {
        Bench bench(context.get());
        directed(bench);
        random_cycles(bench);
        failures = bench.failures;
        checks   = bench.checks;
    }

    std::printf("failures = %llu\n", static_cast<unsigned long long>(failures));
    std::printf("checks = %llu\n", static_cast<unsigned long long>(checks));
    return 0;
}
