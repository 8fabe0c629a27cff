#include "Vguarsyn_model.h"
#include "verilated.h"

#include <cerrno>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <ctime>
#include <fstream>
#include <map>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

struct InputError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// PARAMETER FILE

const size_t charge_points = 19;  // as ChargePoints in the model package
const size_t charge_taps = 3;
const size_t outer_points = 8;    // as OuterPoints in the model package

std::map<std::string, size_t> required_parameters() {
    std::map<std::string, size_t> counts = {
        {"vdd", 1}, {"temperature", 1}, {"reference_hz", 1}, {"vctrl_points", 9},
        {"pump_trim_ratio", 32}, {"pump_leak_a", 1}, {"pfd_reset_delay_s", 1},
        {"pfd_arbiter_offset_s", 1}, {"pfd_arbiter_delay_s", 1}, {"filter_r1_ohm", 1}, {"filter_c1_f", 1},
        {"filter_c2_f", 1}, {"filter_r3_ohm", 1}, {"filter_c3_f", 1}, {"preset_resistance_ohm", 1}, {"vset_lo_v", 1},
        {"vset_mid_v", 1}, {"vset_hi_v", 1}, {"divider_delay_s", 1}, {"divider_top_hz", 1},
        {"pump_charge_error_s", charge_points}, {"pump_charge_v", charge_taps},
        {"pump_charge_c", charge_points * charge_taps}, {"pump_charge_gain", 1}, {"pump_charge_trim", 1},
        {"pump_memory_ratio", 1}, {"pump_outer_v", outer_points},
    };
    char name[32];
    for (int band = 0; band < 32; ++band) {
        std::snprintf(name, sizeof name, "vco_band_%02d", band);
        counts[name] = 9;
    }
    for (int gain = 0; gain < 16; ++gain) {
        std::snprintf(name, sizeof name, "pump_up_gain_%d", gain);
        counts[name] = 9;
        std::snprintf(name, sizeof name, "pump_down_gain_%d", gain);
        counts[name] = 9;
        std::snprintf(name, sizeof name, "pump_up_outer_gain_%d", gain);
        counts[name] = outer_points;
        std::snprintf(name, sizeof name, "pump_down_outer_gain_%d", gain);
        counts[name] = outer_points;
    }
    return counts;
}

std::vector<std::string> split(const std::string& line) {
    std::vector<std::string> words;
    std::istringstream stream(line.substr(0, line.find('#')));
    std::string word;
    while (stream >> word) words.push_back(word);
    return words;
}

double number(const std::string& word, const std::string& where) {
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (end == word.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw InputError(where + ": '" + word + "' is not a number");
    return value;
}

long long integer(const std::string& word, const std::string& where) {
    errno = 0;
    char* end = nullptr;
    long long value = std::strtoll(word.c_str(), &end, 0);
    if (end == word.c_str() || *end != '\0' || errno == ERANGE)
        throw InputError(where + ": '" + word + "' is not an integer");
    return value;
}

using Parameters = std::map<std::string, std::vector<double>>;

std::vector<double> parameter_values(const std::vector<std::string>& words, size_t first, const std::string& where) {
    static const std::map<std::string, size_t> counts = required_parameters();
    const std::string& name = words[first];
    auto known = counts.find(name);
    if (known == counts.end()) throw InputError(where + ": unknown parameter '" + name + "'");
    if (words.size() - first - 1 != known->second)
        throw InputError(where + ": '" + name + "' takes " + std::to_string(known->second) + " numbers, found " +
                         std::to_string(words.size() - first - 1));
    std::vector<double> values;
    for (size_t k = first + 1; k < words.size(); ++k) values.push_back(number(words[k], where));
    return values;
}

void check_ranges(const Parameters& parameters, const std::string& path) {
    auto positive = [&](const char* name) {
        if (!(parameters.at(name)[0] > 0)) throw InputError(path + ": '" + name + "' must be positive");
    };
    for (const char* name : {"vdd", "reference_hz", "pfd_reset_delay_s", "pfd_arbiter_delay_s", "filter_r1_ohm",
                             "filter_c1_f", "filter_c2_f", "filter_r3_ohm", "filter_c3_f", "preset_resistance_ohm",
                             "divider_delay_s", "divider_top_hz"})
        positive(name);
    const std::vector<double>& points = parameters.at("vctrl_points");
    for (size_t k = 1; k < points.size(); ++k)
        if (!(points[k] > points[k - 1])) throw InputError(path + ": vctrl_points must rise");
    if (!(points.front() > 0 && points.back() < parameters.at("vdd")[0]))
        throw InputError(path + ": vctrl_points must lie between 0 and vdd");
    const std::vector<double>& outer = parameters.at("pump_outer_v");
    for (double point : outer)
        if (!(point > 0 && point < parameters.at("vdd")[0]) || (point >= points.front() && point <= points.back()))
            throw InputError(path + ": pump_outer_v must lie between 0 and vdd, outside vctrl_points");
    for (const char* name : {"pump_charge_error_s", "pump_charge_v", "pump_outer_v"}) {
        const std::vector<double>& axis = parameters.at(name);
        for (size_t k = 1; k < axis.size(); ++k)
            if (!(axis[k] > axis[k - 1])) throw InputError(path + ": " + name + " must rise");
    }
    auto code = [&](const char* name, int codes) {
        double value = parameters.at(name)[0];
        if (!(value >= 0 && value < codes && value == std::floor(value)))
            throw InputError(path + ": '" + name + "' must be a code from 0 to " + std::to_string(codes - 1));
    };
    code("pump_charge_gain", 16);
    code("pump_charge_trim", 32);
    const double memory = parameters.at("pump_memory_ratio")[0];
    if (!(memory > -0.5 && memory < 0.5))
        throw InputError(path + ": pump_memory_ratio must lie between -0.5 and 0.5");
}

Parameters read_parameters(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw InputError(path + ": cannot be read");
    Parameters parameters;
    std::map<std::string, int> first_line;
    std::string line;
    int line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        std::vector<std::string> words = split(line);
        if (words.empty()) continue;
        std::string where = path + ":" + std::to_string(line_number);
        if (first_line.count(words[0]))
            throw InputError(where + ": '" + words[0] + "' repeated (first at line " +
                             std::to_string(first_line[words[0]]) + ")");
        parameters[words[0]] = parameter_values(words, 0, where);
        first_line[words[0]] = line_number;
    }
    for (const auto& [name, count] : required_parameters())
        if (!parameters.count(name)) throw InputError(path + ": missing parameter '" + name + "'");
    check_ranges(parameters, path);
    return parameters;
}

Parameters active;

// SCENARIO

struct Action {
    long long cycle;
    std::string kind;
    std::vector<double> values;
};

struct Scenario {
    long long stop = -1;
    long long reset = 2;
    double start_vctrl = NAN;
    bool align = false;
    double phase_error = 0;
    double clock_delay = 0;
    double modulation_hz = 0, modulation_s = 0;
    double step_size = 0;
    long long step_cycle = -1;
    long long trace_every = 1;
    int watch = -1;
    int status = -1;
    Parameters overrides;
    std::vector<Action> actions;
};

Scenario read_scenario(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw InputError(path + ": cannot be read");
    Scenario scenario;
    std::string line;
    int line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        std::vector<std::string> words = split(line);
        if (words.empty()) continue;
        std::string where = path + ":" + std::to_string(line_number);
        auto expect = [&](size_t count) {
            if (words.size() != count)
                throw InputError(where + ": '" + words[0] + "' takes " + std::to_string(count - 1) + " values");
        };
        const std::string& key = words[0];
        if (key == "stop") {
            expect(2);
            scenario.stop = integer(words[1], where);
            if (scenario.stop < 1) throw InputError(where + ": stop must be at least 1");
        } else if (key == "reset") {
            expect(2);
            scenario.reset = integer(words[1], where);
            if (scenario.reset < 0) throw InputError(where + ": reset must not be negative");
        } else if (key == "start_vctrl") {
            expect(2);
            scenario.start_vctrl = number(words[1], where);
        } else if (key == "align") {
            expect(1);
            scenario.align = true;
        } else if (key == "phase_error") {
            expect(2);
            scenario.phase_error = number(words[1], where);
        } else if (key == "clock_delay") {
            expect(2);
            scenario.clock_delay = number(words[1], where);
            if (scenario.clock_delay < 0) throw InputError(where + ": clock_delay must not be negative");
        } else if (key == "modulation") {
            expect(3);
            scenario.modulation_hz = number(words[1], where);
            scenario.modulation_s = number(words[2], where);
        } else if (key == "trace") {
            expect(2);
            scenario.trace_every = integer(words[1], where);
            if (scenario.trace_every < 0) throw InputError(where + ": trace must not be negative");
        } else if (key == "watch") {
            expect(2);
            scenario.watch = static_cast<int>(integer(words[1], where));
        } else if (key == "status") {
            expect(2);
            scenario.status = static_cast<int>(integer(words[1], where));
        } else if (key == "set") {
            if (words.size() < 3) throw InputError(where + ": 'set' takes a parameter name and its numbers");
            if (scenario.overrides.count(words[1])) throw InputError(where + ": '" + words[1] + "' set twice");
            scenario.overrides[words[1]] = parameter_values(words, 1, where);
        } else if (key == "at") {
            if (words.size() < 3) throw InputError(where + ": 'at' takes a cycle and an action");
            Action action{integer(words[1], where), words[2], {}};
            if (action.cycle < 0) throw InputError(where + ": negative cycle");
            const std::map<std::string, size_t> arguments = {
                {"phase_step", 1}, {"beta", 1}, {"vco_offset_ppm", 1}, {"write", 2}, {"read", 1}};
            auto known = arguments.find(action.kind);
            if (known == arguments.end()) throw InputError(where + ": unknown action '" + action.kind + "'");
            if (words.size() - 3 != known->second)
                throw InputError(where + ": '" + action.kind + "' takes " + std::to_string(known->second) + " values");
            for (size_t k = 3; k < words.size(); ++k)
                action.values.push_back((action.kind == "write" || action.kind == "read")
                                            ? static_cast<double>(integer(words[k], where))
                                            : number(words[k], where));
            if (action.kind == "phase_step") {
                if (scenario.step_cycle >= 0) throw InputError(where + ": only one phase_step is allowed");
                scenario.step_cycle = action.cycle;
                scenario.step_size = action.values[0];
            } else {
                scenario.actions.push_back(action);
            }
        } else {
            throw InputError(where + ": unknown statement '" + key + "'");
        }
    }
    if (scenario.stop < 0) throw InputError(path + ": no 'stop' statement");

    // REGISTER PORT
    // The logic's reset synchronizer holds the registers for two edges after rst_n rises, and the
    // port carries one address a cycle.
    std::map<long long, int> port;
    for (const Action& action : scenario.actions) {
        if (action.kind != "write" && action.kind != "read") continue;
        if (action.kind == "write" && action.cycle <= scenario.reset + 2)
            throw InputError(path + ": write at cycle " + std::to_string(action.cycle) +
                             " is lost in the logic's reset, the first that is taken is " +
                             std::to_string(scenario.reset + 3));
        if (++port[action.cycle] > 1)
            throw InputError(path + ": two register accesses at cycle " + std::to_string(action.cycle));
    }
    return scenario;
}

// TRACE

#pragma pack(push, 1)
struct Record {
    int64_t cycle;
    double ref_time, div_time, vctrl, frequency;
    int32_t modulus, band, gain, trim, preset, flags, state, count;
};
#pragma pack(pop)
static_assert(sizeof(Record) == 72, "trace record layout");

const char* trace_header =
    "guarsyn model trace 1: cycle i8, ref_time f8, div_time f8, vctrl f8, frequency f8, modulus i4, band i4, "
    "gain i4, trim i4, preset i4, flags i4, state i4, count i4\n";

double cpu_seconds() {
    timespec now;
    clock_gettime(CLOCK_PROCESS_CPUTIME_ID, &now);
    return now.tv_sec + 1e-9 * now.tv_nsec;
}

int run(const std::string& parameter_path, const std::string& scenario_path, const std::string& folder,
        VerilatedContext* context) {
    active = read_parameters(parameter_path);
    Scenario scenario = read_scenario(scenario_path);
    for (const auto& [name, values] : scenario.overrides) active[name] = values;
    check_ranges(active, scenario_path);

    std::string trace_path = folder + "/trace.bin";
    std::string summary_path = folder + "/summary.txt";
    std::remove(summary_path.c_str());
    FILE* trace = std::fopen(trace_path.c_str(), "wb");
    if (!trace) throw InputError(trace_path + ": cannot be written");
    std::fputs(trace_header, trace);

    auto model = std::make_unique<Vguarsyn_model>(context);
    const double period = 1.0 / active.at("reference_hz")[0];
    // A longer tree would let the logic's edge fall after the divider's next one.
    if (scenario.clock_delay >= 0.25 * period)
        throw InputError(scenario_path + ": clock_delay must be below a quarter of the reference period");
    model->tick = 0;
    model->plan = 0;
    model->now = 0;
    model->rst_n = 1;
    model->reg_addr = scenario.watch >= 0 ? scenario.watch : 0;
    model->reg_wdata = 0;
    model->reg_write = 0;
    model->start_vctrl = std::isnan(scenario.start_vctrl) ? active.at("vset_mid_v")[0] : scenario.start_vctrl;
    model->align = scenario.align;
    model->phase_error = scenario.phase_error;
    model->clock_delay = scenario.clock_delay;
    model->step_size = scenario.step_size;
    model->step_cycle = scenario.step_cycle >= 0 ? scenario.step_cycle : INT64_MAX;
    model->modulation_hz = scenario.modulation_hz;
    model->modulation_s = scenario.modulation_s;
    model->beta = 1.0;
    model->offset_ppm = 0.0;

    // Actions due at a cycle are applied at the falling edge before it, or at the start.
    std::multimap<long long, Action> due;
    for (const Action& action : scenario.actions) due.emplace(action.cycle <= 1 ? 0 : action.cycle - 1, action);
    std::vector<std::pair<long long, int>> pending_reads;
    std::vector<std::string> read_lines;
    long long write_until = -1;

    auto apply = [&](long long cycle) {
        auto range = due.equal_range(cycle);
        for (auto it = range.first; it != range.second; ++it) {
            const Action& action = it->second;
            if (action.kind == "beta") model->beta = action.values[0];
            else if (action.kind == "vco_offset_ppm") model->offset_ppm = action.values[0];
            else if (action.kind == "write") {
                model->reg_addr = static_cast<int>(action.values[0]) & 0xF;
                model->reg_wdata = static_cast<int>(action.values[1]) & 0xFFFF;
                model->reg_write = 1;
                write_until = std::max(action.cycle, 1LL);
            } else if (action.kind == "read") {
                model->reg_addr = static_cast<int>(action.values[0]) & 0xF;
                pending_reads.emplace_back(std::max(action.cycle, 1LL), static_cast<int>(action.values[0]));
            }
        }
    };
    apply(0);
    if (scenario.stop >= 1 && scenario.status >= 0 && scenario.stop - 1 <= 0) model->reg_addr = scenario.status;

    // The logic sees a falling rst_n at time 0 whatever the reset length.
    model->eval();
    model->rst_n = 0;
    model->eval();
    model->rst_n = scenario.reset > 0 ? 0 : 1;
    model->eval();

    const double start_cpu = cpu_seconds();
    long long events = 0, events_this_cycle = 0, records = 0;
    long long last_cycle = 0;
    int status = -1;
    bool previous_clock = model->ref_clk;
    bool previous_locked = false;
    long long locked_since = -1;
    double locked_cpu = 0;
    while (true) {
        if (context->gotError() || context->gotFinish()) break;
        double next = model->next_time;
        if (!std::isfinite(next) || next < model->now || next >= 1e299)
            throw std::runtime_error("the schedule has no next event after t = " + std::to_string(model->now));
        model->now = next;
        model->tick = !model->tick;
        model->eval();
        model->plan = !model->plan;
        model->eval();
        ++events;
        if (++events_this_cycle > 100000)
            throw std::runtime_error("more than 100000 events in one reference cycle near t = " +
                                     std::to_string(model->now));
        bool clock = model->ref_clk;
        if (clock && !previous_clock) {
            events_this_cycle = 0;
            last_cycle = model->cycle;
            if (last_cycle == scenario.reset && model->rst_n == 0) model->rst_n = 1;
            if (model->locked != previous_locked) {
                previous_locked = model->locked;
                locked_since = previous_locked ? last_cycle : -1;
                if (previous_locked) locked_cpu = cpu_seconds();
            }
        }
        if (!clock && previous_clock) {
            long long cycle = model->cycle;
            if (scenario.trace_every > 0 && cycle % scenario.trace_every == 0) {
                Record record{};
                record.cycle = cycle;
                record.ref_time = model->ref_rise;
                record.div_time = (model->div_rise > model->ref_rise - 0.5 * period) ? model->div_rise : NAN;
                record.vctrl = model->vctrl_at_rise;
                record.frequency = model->frequency_now;
                record.modulus = model->modulus;
                record.band = model->band;
                record.gain = model->gain;
                record.trim = model->trim_up;
                record.preset = model->preset;
                record.flags = model->locked | (model->early << 1) | (model->cp_en << 2) | (model->bias_en << 3) |
                               (model->fcount_en << 4) | (model->rst_n << 5);
                record.state = scenario.watch >= 0 ? model->reg_rdata : -1;
                record.count = model->count;
                if (std::fwrite(&record, sizeof record, 1, trace) != 1)
                    throw std::runtime_error(trace_path + ": write failed");
                ++records;
            }
            for (auto it = pending_reads.begin(); it != pending_reads.end();) {
                if (it->first == cycle) {
                    char text[96];
                    std::snprintf(text, sizeof text, "read_%lld_%d = %d", cycle, it->second, model->reg_rdata);
                    read_lines.push_back(text);
                    it = pending_reads.erase(it);
                } else {
                    ++it;
                }
            }
            if (cycle == scenario.stop) {
                if (scenario.status >= 0) status = model->reg_rdata;
                break;
            }
            if (write_until == cycle) {
                model->reg_write = 0;
                write_until = -1;
            }
            if (write_until < 0) model->reg_addr = scenario.watch >= 0 ? scenario.watch : 0;
            apply(cycle);
            if (scenario.status >= 0 && cycle == scenario.stop - 1 && write_until < 0) model->reg_addr = scenario.status;
            model->eval();
        }
        previous_clock = clock;
    }
    const double end_cpu = cpu_seconds();
    const double cpu = end_cpu - start_cpu;
    std::fclose(trace);
    bool failed = context->gotError();
    model->final();

    FILE* summary = std::fopen(summary_path.c_str(), "w");
    if (!summary) throw InputError(summary_path + ": cannot be written");
    std::fprintf(summary, "result = %s\n", failed ? "assertion" : "complete");
    std::fprintf(summary, "cycles = %lld\n", static_cast<long long>(model->cycle));
    std::fprintf(summary, "end_time_s = %.15e\n", model->now);
    std::fprintf(summary, "events = %lld\n", events);
    std::fprintf(summary, "records = %lld\n", records);
    std::fprintf(summary, "cpu_s = %.6f\n", cpu);
    std::fprintf(summary, "cycles_per_s = %.1f\n", cpu > 0 ? model->cycle / cpu : 0.0);
    std::fprintf(summary, "locked = %d\n", model->locked);
    if (locked_since >= 0) {
        std::fprintf(summary, "locked_since = %lld\n", locked_since);
        std::fprintf(summary, "cpu_locked_s = %.6f\n", end_cpu - locked_cpu);
    }
    if (scenario.status >= 0) std::fprintf(summary, "status = %d\n", status);
    for (const std::string& text : read_lines) std::fprintf(summary, "%s\n", text.c_str());
    std::fclose(summary);
    return failed ? 3 : 0;
}

}  // namespace

// PARAMETERS FOR THE MODELS
extern "C" double param_real(const char* name, int index) {
    auto found = active.find(name);
    if (found == active.end() || index < 0 || static_cast<size_t>(index) >= found->second.size()) {
        std::fprintf(stderr, "guarsyn_model: the model asked for %s[%d], which the parameter file lacks\n", name, index);
        std::exit(4);
    }
    return found->second[index];
}

int main(int argc, char** argv) {
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    context->fatalOnError(false);
    context->errorLimit(1);
    std::vector<std::string> positional;
    for (int k = 1; k < argc; ++k)
        if (argv[k][0] != '+') positional.push_back(argv[k]);
    try {
        if (positional.size() == 2 && positional[0] == "--check") {
            read_parameters(positional[1]);
            return 0;
        }
        if (positional.size() != 3) {
            std::fprintf(stderr, "usage: guarsyn_model PARAMETERS SCENARIO FOLDER [+plusargs]\n"
                                 "       guarsyn_model --check PARAMETERS\n");
            return 2;
        }
        return run(positional[0], positional[1], positional[2], context.get());
    } catch (const InputError& error) {
        std::fprintf(stderr, "guarsyn_model: %s\n", error.what());
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "guarsyn_model: %s\n", error.what());
        return 5;
    }
}
