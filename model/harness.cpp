#include "Vsolsleepram.h"
#include "verilated.h"

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <memory>
#include <vector>

namespace {

constexpr double kPeriodNs = 5.0;
constexpr double kLaunchNs = 0.5;
constexpr double kSampleNs = 0.1;
constexpr uint64_t kPsPerNs = 1000;

struct Change {
    double time_ns;
    unsigned word;
};

class Host {
  public:
    Host(VerilatedContext* context, Vsolsleepram* model) : context_(context), model_(model) {}

    double now_ns() const { return double(context_->time()) / kPsPerNs; }

    // run the model to time_ns, through every event that it schedules on the way
    void run_to(double time_ns) {
        const uint64_t stop = uint64_t(std::llround(time_ns * kPsPerNs));
        settle();
        while (context_->time() < stop) {
            uint64_t next = stop;
            if (model_->eventsPending() && model_->nextTimeSlot() < next)
                next = model_->nextTimeSlot();
            context_->time(next);
            settle();
        }
    }

    // one clock cycle from a rising edge at edge_ns, 50% duty
    void cycle(double edge_ns) {
        run_to(edge_ns);
        model_->clk = 1;
        run_to(edge_ns + kPeriodNs / 2);
        model_->clk = 0;
    }

    // the last change of dout within [from_ns, to_ns), or NAN
    double last_change(double from_ns, double to_ns) const {
        double found = NAN;
        for (const Change& change : changes_)
            if (change.time_ns >= from_ns && change.time_ns < to_ns)
                found = change.time_ns;
        return found;
    }

    unsigned dout() const { return model_->dout; }

    // ready as the macro's latch holds it at a rising edge: it may move at the falling edge
    bool ready_before(double edge_ns) {
        run_to(edge_ns - kSampleNs);
        return model_->ready;
    }

    // both pins' charge, weighted by their supplies, in joules
    double energy(double vdd, double vdda) const { return model_->charge_vdd * vdd + model_->charge_vdda * vdda; }

    Vsolsleepram* model() { return model_; }

  private:
    void settle() {
        model_->eval();
        if (model_->dout != last_dout_) {
            last_dout_ = model_->dout;
            changes_.push_back({now_ns(), last_dout_});
        }
    }

    VerilatedContext* context_;
    Vsolsleepram* model_;
    unsigned last_dout_ = 0;
    std::vector<Change> changes_;
};

void print(const char* name, double value) { std::printf("%s = %.6g\n", name, value); }

}  // namespace

int main(int argc, char** argv) {
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    auto model = std::make_unique<Vsolsleepram>(context.get());
    Host host(context.get(), model.get());
    Vsolsleepram* pins = host.model();
    int errors = 0;

    double vdd = 0.0, vdda = 0.0;
    for (int k = 1; k < argc; ++k) {
        std::sscanf(argv[k], "+vdd=%lf", &vdd);
        std::sscanf(argv[k], "+vdda=%lf", &vdda);
    }
    if (vdd <= 0.0 || vdda <= 0.0) {
        std::fprintf(stderr, "harness: give +vdd=V and +vdda=V\n");
        return 2;
    }

    // reset holds sleep; the first edge takes the release, the second wakes, and ready rises
    // after the third
    pins->clk = 0;
    pins->rst_n = 0;
    pins->sleep_req = 0;
    pins->en = 0;
    pins->we = 0;
    pins->addr = 0;
    pins->din = 0;
    host.run_to(3.0);
    pins->rst_n = 1;
    double edge = 5.0;
    for (int k = 0; k < 3; ++k) {
        host.cycle(edge);
        edge += kPeriodNs;
    }
    if (!host.ready_before(edge)) {
        std::fprintf(stderr, "harness: ready low two edges after wake\n");
        return 1;
    }

    // each access launched after the edge before the one that accepts it
    auto access = [&](bool write, unsigned word, unsigned data) {
        host.run_to(edge - kPeriodNs + kLaunchNs);
        pins->en = 1;
        pins->we = write;
        pins->addr = word;
        pins->din = data;
    };
    auto idle = [&]() {
        host.run_to(edge - kPeriodNs + kLaunchNs);
        pins->en = 0;
    };

    // read access: opposite words in turn, from the edge to the last dout change
    host.run_to(edge - kPeriodNs + kLaunchNs);
    access(true, 3, 0x0000);
    host.cycle(edge);
    edge += kPeriodNs;
    access(true, 12, 0xFFFF);
    host.cycle(edge);
    edge += kPeriodNs;
    double rise_ns = 0.0, fall_ns = 0.0;
    const unsigned reads[3][2] = {{12, 0xFFFF}, {3, 0x0000}, {12, 0xFFFF}};
    for (const auto& read : reads) {
        access(false, read[0], 0);
        host.cycle(edge);
        host.run_to(edge + kPeriodNs - kLaunchNs);
        if (host.dout() != read[1])
            ++errors;
        const double settled = host.last_change(edge, edge + kPeriodNs) - edge;
        if (std::isnan(settled)) {
            std::fprintf(stderr, "harness: dout did not change in the read at %.1f ns\n", edge);
            return 1;
        }
        (read[1] ? rise_ns : fall_ns) = settled;
        edge += kPeriodNs;
    }

    // active power: alternating reads and writes of alternating data
    const int pairs = 8;
    const double active_from = edge;
    const double energy_from = host.energy(vdd, vdda);
    for (int k = 0; k < pairs; ++k) {
        const unsigned data = (k % 2) ? 0xAAAA : 0x5555;
        access(true, k, data);
        host.cycle(edge);
        edge += kPeriodNs;
        access(false, k, 0);
        host.cycle(edge);
        host.run_to(edge + kPeriodNs - kLaunchNs);
        if (host.dout() != data)
            ++errors;
        edge += kPeriodNs;
    }
    idle();
    host.cycle(edge);
    const double power_mw = 1e3 * (host.energy(vdd, vdda) - energy_from) / ((edge - active_from) * 1e-9);
    edge += kPeriodNs;

    // idle current of a stopped clock: the charge of two gaps of unequal length
    auto gap_charge = [&](double gap_ns, double& vdd_charge, double& vdda_charge) {
        host.cycle(edge);
        const double start_vdd = pins->charge_vdd, start_vdda = pins->charge_vdda;
        edge += gap_ns;
        host.cycle(edge);
        vdd_charge = pins->charge_vdd - start_vdd;
        vdda_charge = pins->charge_vdda - start_vdda;
        edge += kPeriodNs;
    };
    double short_vdd, short_vdda, long_vdd, long_vdda;
    gap_charge(100.0, short_vdd, short_vdda);
    gap_charge(600.0, long_vdd, long_vdda);
    const double hold_vdd_na = 1e9 * (long_vdd - short_vdd) / 500e-9;
    const double hold_vdda_na = 1e9 * (long_vdda - short_vdda) / 500e-9;

    // sleep and wake: the request is seen with a read, and a read is held through sleep
    auto sleep_and_wake = [&](double sleep_ns, unsigned last_word, unsigned held_word, unsigned expected,
                              double& wake_ns, double& vdd_charge, double& vdda_charge) {
        access(false, last_word, 0);
        pins->sleep_req = 1;
        host.cycle(edge);
        edge += kPeriodNs;
        access(false, held_word, 0);
        host.cycle(edge);
        if (host.ready_before(edge + kPeriodNs) || host.dout() != 0)
            ++errors;
        const double start_vdd = pins->charge_vdd, start_vdda = pins->charge_vdda;
        edge += sleep_ns;
        host.cycle(edge);
        vdd_charge = pins->charge_vdd - start_vdd;
        vdda_charge = pins->charge_vdda - start_vdda;
        edge += kPeriodNs;
        host.cycle(edge);
        const double request_ns = edge + 0.2;
        host.run_to(request_ns);
        pins->sleep_req = 0;
        edge += kPeriodNs;
        while (!host.ready_before(edge) && edge < request_ns + 10 * kPeriodNs) {
            host.cycle(edge);
            edge += kPeriodNs;
        }
        host.cycle(edge);
        host.run_to(edge + kPeriodNs - kLaunchNs);
        if (host.dout() != expected) {
            ++errors;
            wake_ns = NAN;
        } else {
            wake_ns = host.last_change(edge, edge + kPeriodNs) - request_ns;
        }
        idle();
        edge += kPeriodNs;
        host.cycle(edge);
        edge += kPeriodNs;
    };
    double wake_ns, other_wake_ns, sleep_short_vdd, sleep_short_vdda, sleep_long_vdd, sleep_long_vdda;
    sleep_and_wake(500.0, 0, 1, 0xAAAA, other_wake_ns, sleep_short_vdd, sleep_short_vdda);
    sleep_and_wake(1000.0, 1, 2, 0x5555, wake_ns, sleep_long_vdd, sleep_long_vdda);
    const double sleep_vdd_na = 1e9 * (sleep_long_vdd - sleep_short_vdd) / 500e-9;
    const double sleep_vdda_na = 1e9 * (sleep_long_vdda - sleep_short_vdda) / 500e-9;

    model->final();
    print("errors", errors);
    if (errors != 0 || std::isnan(wake_ns) || std::isnan(other_wake_ns) || hold_vdda_na <= 0.0) {
        std::fprintf(stderr, "harness: %d wrong reads, or a wake or idle current not measured\n", errors);
        return 1;
    }
    print("access_rise_ns", rise_ns);
    print("access_fall_ns", fall_ns);
    print("access_ns", std::fmax(rise_ns, fall_ns));
    print("wake_ns", wake_ns);
    print("power_mw", power_mw);
    print("hold_vdd_na", hold_vdd_na);
    print("hold_vdda_na", hold_vdda_na);
    print("sleep_vdd_na", sleep_vdd_na);
    print("sleep_vdda_na", sleep_vdda_na);
    print("sleep_ratio_pct", 100.0 * sleep_vdda_na / hold_vdda_na);
    return 0;
}
