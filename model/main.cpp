// txclock loop model runner

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "Vtxclock_model.h"
#include "verilated.h"

namespace {

const double T_UPDATE_PS = 12800.0;
const int TDC_BITS = 25;

// Control words of a start in lock: manual mode with the relock and duty
// calibration off, first held and then running, with the dither and the TDC
// swap on where lock_dither and lock_swap ask for them
const unsigned CONTROL_HELD = 0b000110;
const unsigned CONTROL_RUN = 0b000111;
const unsigned CONTROL_DITHER = 0b0100000;
const unsigned CONTROL_SWAP = 0b1000000;

std::map<std::string, std::vector<double>> parameters;

[[noreturn]] void fail(const std::string& text) {
    std::fprintf(stderr, "model: error: %s\n", text.c_str());
    std::fflush(stdout);
    std::exit(2);
}

double number(const std::string& text, const std::string& where) {
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || errno != 0 || !std::isfinite(value))
        fail("not a number: '" + text + "' in " + where);
    return value;
}

// Read lines of "name value value ...", with # comments
void read_parameters(const std::string& path) {
    std::ifstream file(path);
    if (!file) fail("cannot read parameter file " + path);
    std::string line;
    int line_number = 0;
    while (std::getline(file, line)) {
        line_number++;
        line = line.substr(0, line.find('#'));
        std::istringstream words(line);
        std::string name, word;
        if (!(words >> name)) continue;
        std::vector<double> values;
        while (words >> word)
            values.push_back(number(word, path + ":" + std::to_string(line_number)));
        if (values.empty()) fail(path + ":" + std::to_string(line_number) + ": " + name + " has no value");
        parameters[name] = values;
    }
}

void set_parameter(const std::string& assignment) {
    size_t equals = assignment.find('=');
    if (equals == std::string::npos || equals == 0) fail("argument '" + assignment + "' is not name=value");
    std::string name = assignment.substr(0, equals);
    std::vector<double> values;
    std::istringstream list(assignment.substr(equals + 1));
    std::string word;
    while (std::getline(list, word, ','))
        values.push_back(number(word, name));
    if (values.empty()) fail(name + " has no value");
    parameters[name] = values;
}

double scalar(const std::string& name) {
    auto found = parameters.find(name);
    if (found == parameters.end()) fail("missing parameter " + name);
    return found->second.at(0);
}

double scalar(const std::string& name, double fallback) {
    auto found = parameters.find(name);
    return found == parameters.end() ? fallback : found->second.at(0);
}

struct RegisterWrite {
    long update;
    unsigned address;
    unsigned data;
};

std::vector<RegisterWrite> register_writes() {
    std::vector<RegisterWrite> writes;
    auto found = parameters.find("write");
    if (found == parameters.end()) return writes;
    const std::vector<double>& list = found->second;
    if (list.size() % 3 != 0) fail("write takes update,address,data triples");
    for (size_t k = 0; k < list.size(); k += 3)
        writes.push_back({static_cast<long>(list[k]), static_cast<unsigned>(list[k + 1]),
                          static_cast<unsigned>(list[k + 2])});
    return writes;
}

// Preset the logic for a start in lock, as the co-simulation wrapper does
// The writes follow the two-clock reset synchroniser, and the loop starts
// with the write at lock_update, so that its first update reads that
// update's conversion.
void add_lock_writes(std::vector<RegisterWrite>& writes, long release, long lock_update) {
    if (!writes.empty()) fail("a start in lock takes no other register writes");
    if (lock_update < release + 6) fail("lock_update must be at least release + 6");
    double coarse = scalar("lock_coarse");
    double fine = scalar("lock_fine");
    if (coarse < 0 || coarse > 31 || coarse != std::floor(coarse)) fail("lock_coarse must be a code 0 to 31");
    if (fine < 0 || fine > 511 || fine != std::floor(fine)) fail("lock_fine must be a code 0 to 511");
    double integrator = scalar("lock_integrator");
    if (integrator < 0 || integrator >= 512) fail("lock_integrator must lie in 0 to 511.999");

    auto found = parameters.find("lock_gains");
    if (found == parameters.end() || found->second.size() != 3)
        fail("lock_gains takes alpha_quarters,beta_shift,count_gain");
    const std::vector<double>& gains = found->second;
    if (gains[0] < 0 || gains[0] > 15 || gains[1] < 0 || gains[1] > 15 || gains[2] < 0 || gains[2] > 255)
        fail("lock_gains is outside the register's fields");
    unsigned word = (static_cast<unsigned>(gains[2]) << 8) | (static_cast<unsigned>(gains[1]) << 4) |
                    static_cast<unsigned>(gains[0]);

    unsigned options = 0;
    for (const char* name : {"lock_dither", "lock_swap"}) {
        double value = scalar(name);
        if (value != 0 && value != 1) fail(std::string(name) + " must be 0 or 1");
    }
    if (scalar("lock_dither") == 1) options |= CONTROL_DITHER;
    if (scalar("lock_swap") == 1) options |= CONTROL_SWAP;

    writes.push_back({release + 2, 4, word});
    writes.push_back({release + 3, 2, static_cast<unsigned>(coarse)});
    writes.push_back({release + 4, 3, static_cast<unsigned>(fine)});
    writes.push_back({release + 5, 0, CONTROL_HELD | options});
    writes.push_back({lock_update, 0, CONTROL_RUN | options});
}

}  // namespace

// Parameter look-up for the SystemVerilog blocks
extern "C" double model_param(const char* name, int index) {
    auto found = parameters.find(name);
    if (found == parameters.end()) fail(std::string("missing parameter ") + name);
    if (index < 0 || index >= static_cast<int>(found->second.size()))
        fail(std::string("parameter ") + name + " has no value " + std::to_string(index) + " (" +
             std::to_string(found->second.size()) + " given)");
    return found->second[index];
}

int main(int argc, char** argv) {
    auto context = std::make_unique<VerilatedContext>();
    std::vector<const char*> verilator_args = {argv[0]};
    std::string trace_path;

    // Start each case from no modulation, the table as read and fixed seeds
    for (const char* name : {"ref_mod_ps", "ref_mod_hz", "dco_mod_ps", "dco_mod_hz", "band_shift_hz",
                             "start_phase_counts", "ref_step_ps", "div_free_ns", "div_free_hz",
                             "lock_skew_ps", "lock_integrator", "lock_dither", "lock_swap",
                             "tdc_common_delay_ps", "ref_wander_ps"})
        parameters[name] = {0.0};
    parameters["lock_update"] = {-1.0};
    parameters["ref_wander_from"] = {-1.0};
    parameters["lock_prbs"] = {-1.0};
    parameters["lock_swap_first"] = {-1.0};
    parameters["lock_dither_first"] = {-1.0};
    parameters["ref_seed"] = {1.0};
    parameters["dco_seed"] = {2.0};
    parameters["comparator_stuck"] = {-1.0};

    // Sort the arguments
    for (int k = 1; k < argc; k++) {
        std::string argument = argv[k];
        if (argument.rfind("+verilator+", 0) == 0) {
            verilator_args.push_back(argv[k]);
        } else if (argument == "--params" && k + 1 < argc) {
            read_parameters(argv[++k]);
        } else if (argument == "--trace" && k + 1 < argc) {
            trace_path = argv[++k];
        } else {
            set_parameter(argument);
        }
    }
    context->commandArgs(static_cast<int>(verilator_args.size()), verilator_args.data());

    // Without a drift table the bands stay where they are
    if (parameters.count("drift_band_hz") == 0 && parameters.count("band_hz") != 0)
        parameters["drift_band_hz"] = parameters["band_hz"];

    long updates = static_cast<long>(scalar("updates"));
    long release = static_cast<long>(scalar("release", 2));
    long modulate_at = static_cast<long>(scalar("modulate_at", -1));
    long modulate_after_lock = static_cast<long>(scalar("modulate_after_lock", -1));
    long stop_after_lock = static_cast<long>(scalar("stop_after_lock", -1));
    long trace_from = static_cast<long>(scalar("trace_from", 0));
    unsigned read_address = static_cast<unsigned>(scalar("read_address", 1));
    if (scalar("read_address", 1) < 0 || scalar("read_address", 1) > 15) fail("read_address must be 0 to 15");
    double ref_step_s = scalar("ref_step_ps") * 1e-12;
    long ref_wander_from = static_cast<long>(scalar("ref_wander_from"));
    const std::vector<double>& ref_wander = parameters["ref_wander_ps"];
    long ref_step_at = static_cast<long>(scalar("ref_step_at", -1));
    long ref_step_after_lock = static_cast<long>(scalar("ref_step_after_lock", -1));
    long drift_at = static_cast<long>(scalar("drift_at", -1));
    long drift_after_lock = static_cast<long>(scalar("drift_after_lock", -1));
    long drift_updates = static_cast<long>(scalar("drift_updates", 0));
    if (drift_updates < 0) fail("drift_updates must not be negative");
    std::vector<RegisterWrite> writes = register_writes();
    if (updates <= release) fail("updates must exceed release");
    long lock_update = static_cast<long>(scalar("lock_update"));
    if (lock_update >= 0) {
        add_lock_writes(writes, release, lock_update);
        if (updates <= lock_update) fail("updates must exceed lock_update");
    }

    FILE* trace = nullptr;
    if (!trace_path.empty()) {
        trace = std::fopen(trace_path.c_str(), "w");
        if (!trace) fail("cannot write " + trace_path);
        std::fprintf(trace, "update rst_n modulate ref_mod_ps dco_mod_ps out_ps skew_ps ones dither "
                            "coarse fine lock lol cal_fail enables dcc_code dcc_swap duty_pct freq_hz rdata div_state "
                            "div_free tdc_swap\n");
    }

    auto model = std::make_unique<Vtxclock_model>(context.get());
    model->ref_clk = 1;
    model->clk78 = 0;
    model->rst_n = 0;
    model->modulate = 0;
    model->ref_step_s = 0.0;
    model->drift = 0.0;
    model->reg_we = 0;
    model->update = 0;
    model->eval();

    long first_lock = -1;
    long lock_rises = 0;
    long lol_updates = 0;
    long cal_fail_first = -1;
    long modulation_start = -1;
    long ref_step_start = -1;
    long drift_start = -1;
    long stop_at = updates;
    bool was_locked = false;

    for (long update = 0; update < stop_at; update++) {
        long base = update * 12800;
        model->update = static_cast<int>(update);

        // Write registers on this clk78 rise, and read one register between writes
        model->reg_we = 0;
        model->reg_addr = read_address;
        for (const RegisterWrite& write : writes) {
            if (write.update == update) {
                model->reg_addr = write.address;
                model->reg_wdata = write.data;
                model->reg_we = 1;
            }
        }

        // Start the modulation on an update boundary
        if (modulation_start < 0) {
            bool fixed = modulate_at >= 0 && update >= modulate_at;
            bool after = modulate_after_lock >= 0 && first_lock >= 0 && update >= first_lock + modulate_after_lock;
            if (fixed || after) modulation_start = update;
        }
        model->modulate = modulation_start >= 0;

        // Step the reference phase and move the band table
        if (ref_step_start < 0) {
            bool fixed = ref_step_at >= 0 && update >= ref_step_at;
            bool after = ref_step_after_lock >= 0 && first_lock >= 0 && update >= first_lock + ref_step_after_lock;
            if (fixed || after) ref_step_start = update;
        }
        model->ref_step_s = ref_step_start >= 0 ? ref_step_s : 0.0;

        // Move the converting edge as a transistor run's reference moved
        long wander_index = update - ref_wander_from;
        if (ref_wander_from >= 0 && wander_index >= 0 &&
            wander_index < static_cast<long>(ref_wander.size()))
            model->ref_step_s += ref_wander[wander_index] * 1e-12;
        if (drift_start < 0) {
            bool fixed = drift_at >= 0 && update >= drift_at;
            bool after = drift_after_lock >= 0 && first_lock >= 0 && update >= first_lock + drift_after_lock;
            if (fixed || after) drift_start = update;
        }
        if (drift_start >= 0)
            model->drift = std::min(1.0, static_cast<double>(update - drift_start + 1) / (drift_updates + 1));

        // Reference fall and clk78 rise
        context->time(base);
        model->ref_clk = 0;
        model->clk78 = 1;
        model->eval();

        // Reference rise, clk78 high
        context->time(base + 3200);
        model->ref_clk = 1;
        model->eval();

        // Reference fall and clk78 fall
        context->time(base + 6400);
        model->ref_clk = 0;
        model->clk78 = 0;
        model->reg_we = 0;
        model->reg_addr = read_address;
        model->eval();

        // Converting reference rise, with reset released before the next clk78 rise
        context->time(base + 9600);
        model->ref_clk = 1;
        model->rst_n = update + 1 >= release;
        model->eval();

        if (context->gotFinish()) fail("the model finished early at update " + std::to_string(update));

        bool locked = model->lock;
        if (locked && !was_locked) {
            lock_rises++;
            if (first_lock < 0) {
                first_lock = update;
                if (stop_after_lock >= 0) stop_at = std::min(updates, update + stop_after_lock + 1);
            }
        }
        was_locked = locked;
        if (model->lol) lol_updates++;
        if (model->cal_fail && cal_fail_first < 0) cal_fail_first = update;

        bool traced = trace_from >= 0 ? update >= trace_from : static_cast<bool>(model->modulate);
        if (trace && traced) {
            int ones = __builtin_popcount(model->tdc_q & ((1u << TDC_BITS) - 1));
            std::fprintf(trace, "%ld %d %d %.6f %.6f %.6f %.4f %d %d %d %d %d %d %d %d %d %d %.4f %.1f %d %d %d %d\n",
                         update, model->rst_n, model->modulate, model->ref_modulation_s * 1e12,
                         model->dco_modulation_s * 1e12, model->output_s * 1e12,
                         std::fabs(model->skew_s) < 1e-7 ? model->skew_s * 1e12 : 1e9, ones,
                         model->dither, model->coarse, model->fine, model->lock, model->lol,
                         model->cal_fail, model->enables, model->dcc_code, model->dcc_swap,
                         model->duty_pct, model->frequency, model->reg_rdata, model->div_state,
                         model->div_free_running, model->tdc_swap);
        }
    }

    model->final();
    if (trace) std::fclose(trace);

    // Print the run's summary
    double release_us = release * T_UPDATE_PS * 1e-6;
    std::printf("model: updates %ld, reset released at update %ld\n", stop_at, release);
    std::printf("first_lock_update = %ld\n", first_lock);
    std::printf("lock_time_us = %.4f\n", first_lock < 0 ? -1.0 : first_lock * T_UPDATE_PS * 1e-6 - release_us);
    std::printf("lock_rises = %ld\n", lock_rises);
    std::printf("lol_updates = %ld\n", lol_updates);
    std::printf("cal_fail_update = %ld\n", cal_fail_first);
    std::printf("modulation_start = %ld\n", modulation_start);
    std::printf("ref_step_update = %ld\ndrift_update = %ld\n", ref_step_start, drift_start);
    std::printf("final_coarse = %d\nfinal_fine = %d\nfinal_dcc_code = %d\nfinal_duty_pct = %.4f\n",
                model->coarse, model->fine, model->dcc_code, model->duty_pct);
    return 0;
}
