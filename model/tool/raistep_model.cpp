// Raistep model command-line tool

#include "raistep_model.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

using Options = std::map<std::string, std::string>;

const char* usage =
    "usage: raistep_model eye --params FILE --loss-db DB --code K --bits FILE [--skip N] [--noise-mv X]\n"
    "                         [--rj-ps Y] [--seed S] [--wave OUT]\n"
    "       raistep_model long --params FILE --loss-db DB --code K --bits FILE [--skip N] [--noise-mv X]\n"
    "                          [--rj-ps Y] [--seed S] [--piece-bits N]\n"
    "       raistep_model sweep --params FILE --loss-db DB [--bits N] [--pattern prbs7|prbs15|prbs31]\n"
    "       raistep_model pulse --params FILE --loss-db DB [--out FILE]\n"
    "       raistep_model near --params FILE --code K --bits FILE --out FILE\n"
    "       raistep_model prbs --pattern prbs7|prbs15|prbs31 --bits N --out FILE\n";

Options parse(int argc, char** argv, const std::set<std::string>& allowed, const std::set<std::string>& required) {
    Options options;
    for (int index = 2; index < argc; index += 2) {
        const std::string name = argv[index];
        if (name.rfind("--", 0) != 0 || !allowed.count(name.substr(2))) {
            throw std::runtime_error("unknown option '" + name + "'");
        }
        if (index + 1 >= argc) {
            throw std::runtime_error("option '" + name + "' needs a value");
        }
        if (options.count(name.substr(2))) {
            throw std::runtime_error("option '" + name + "' given twice");
        }
        options[name.substr(2)] = argv[index + 1];
    }
    for (const auto& name : required) {
        if (!options.count(name)) {
            throw std::runtime_error("option '--" + name + "' is required");
        }
    }
    return options;
}

double number(const Options& options, const std::string& name, double fallback) {
    const auto found = options.find(name);
    if (found == options.end()) {
        return fallback;
    }
    char* end = nullptr;
    const double value = std::strtod(found->second.c_str(), &end);
    if (end == found->second.c_str() || *end != '\0' || !std::isfinite(value)) {
        throw std::runtime_error("option '--" + name + "' needs a number, not '" + found->second + "'");
    }
    return value;
}

long whole(const Options& options, const std::string& name, long fallback, long lowest) {
    const double value = number(options, name, static_cast<double>(fallback));
    if (value != std::floor(value) || value < static_cast<double>(lowest) || value > 1e9) {
        throw std::runtime_error("option '--" + name + "' needs a whole number from " + std::to_string(lowest));
    }
    return static_cast<long>(value);
}

std::vector<int> read_bits(const std::string& path) {
    std::ifstream file(path);
    if (!file) {
        throw std::runtime_error(path + ": cannot open the bits file");
    }
    std::vector<int> bits;
    long position = 0;
    for (char character; file.get(character);) {
        ++position;
        if (character == '0' || character == '1') {
            bits.push_back(character - '0');
        } else if (!std::isspace(static_cast<unsigned char>(character))) {
            throw std::runtime_error(path + ": character " + std::to_string(position) + " is '" +
                                     std::string(1, character) + "', not 0, 1 or white space");
        }
    }
    if (bits.empty()) {
        throw std::runtime_error(path + ": holds no bits");
    }
    return bits;
}

void print_offsets(const raistep::DriverParameters& parameters) {
    using raistep::Stream;
    std::printf("edge offsets from the mean main pad delay: main rise %+.3f ps, main fall %+.3f ps, "
                "post rise %+.3f ps, post fall %+.3f ps\n",
                parameters.edge_offset(Stream::main, true) * 1e12, parameters.edge_offset(Stream::main, false) * 1e12,
                parameters.edge_offset(Stream::post, true) * 1e12, parameters.edge_offset(Stream::post, false) * 1e12);
}

raistep::Model open_model(const Options& options) {
    const double loss_db = number(options, "loss-db", 0);
    raistep::Model model(raistep::read_parameters(options.at("params")), loss_db);
    std::printf("line of %.4f m for %.2f dB at 1 GHz, flight %.1f ps, cursor %.1f ps, corner %s\n",
                model.line().length, loss_db, model.line().delay() * 1e12, model.cursor() * 1e12,
                model.parameters().corner.c_str());
    print_offsets(model.parameters());
    std::fflush(stdout);
    return model;
}

// Settings that eye and long share
struct RunOptions {
    int code;
    int skip;
    double noise_mv;
    double rj_ps;
    std::uint64_t seed;
};

RunOptions run_settings(const Options& options) {
    RunOptions settings{};
    settings.code = static_cast<int>(whole(options, "code", 0, 0));
    if (settings.code > raistep::top_code) {
        throw std::runtime_error("option '--code' must be from 0 to " + std::to_string(raistep::top_code));
    }
    settings.skip = static_cast<int>(whole(options, "skip", 32, 0));
    settings.noise_mv = number(options, "noise-mv", 0);
    settings.rj_ps = number(options, "rj-ps", 0);
    if (settings.noise_mv < 0 || settings.rj_ps < 0) {
        throw std::runtime_error("noise and jitter must not be negative");
    }
    settings.seed = static_cast<std::uint64_t>(whole(options, "seed", 1, 0));
    return settings;
}

int eye(int argc, char** argv) {
    const Options options =
        parse(argc, argv, {"params", "loss-db", "code", "bits", "skip", "noise-mv", "rj-ps", "seed", "wave"},
              {"params", "loss-db", "code", "bits"});
    const auto [code, skip, noise_mv, rj_ps, seed] = run_settings(options);
    const std::vector<int> bits = read_bits(options.at("bits"));
    raistep::Model model = open_model(options);

    const raistep::EyeRun run = model.eye(bits, code, skip, noise_mv * 1e-3, rj_ps * 1e-12, seed);
    std::printf("measured bits %d to %d of %zu at code %d\n", run.first_bit, run.first_bit + run.bit_count - 1,
                bits.size(), code);

    // write the waveform first, so a failed write leaves no figures
    if (options.count("wave")) {
        std::FILE* file = std::fopen(options.at("wave").c_str(), "w");
        if (file == nullptr) {
            throw std::runtime_error(options.at("wave") + ": cannot write the waveform");
        }
        std::fprintf(file, "# time_s far_end_v\n");
        for (std::size_t index = 0; index < run.wave.values.size(); ++index) {
            std::fprintf(file, "%.6e %.6e\n", run.wave.start + run.wave.interval * static_cast<double>(index),
                         run.wave.values[index]);
        }
        if (std::fclose(file) != 0) {
            throw std::runtime_error(options.at("wave") + ": cannot write the waveform");
        }
    }

    std::printf("eye_height_mv = %.3f\n", run.eye.height * 1e3);
    std::printf("eye_width_ui = %.4f\n", run.eye.width_ui);
    std::printf("dj_ui = %.4f\n", run.eye.dj_ui);
    std::printf("bits_measured = %d\n", run.bit_count);
    std::printf("slicer_errors = %d\n", run.errors);
    return 0;
}

// A long run is measured a piece at a time, so its memory does not grow with the bits.
int long_run(int argc, char** argv) {
    const Options options = parse(argc, argv,
                                  {"params", "loss-db", "code", "bits", "skip", "noise-mv", "rj-ps", "seed", "piece-bits"},
                                  {"params", "loss-db", "code", "bits"});
    const auto [code, skip, noise_mv, rj_ps, seed] = run_settings(options);
    const long piece_bits = whole(options, "piece-bits", 65536, 2);
    const std::vector<int> bits = read_bits(options.at("bits"));
    raistep::Model model = open_model(options);

    const raistep::LongRun run =
        raistep::long_run(model, bits, code, skip, noise_mv * 1e-3, rj_ps * 1e-12, seed, piece_bits);
    std::printf("measured bits %lld to %lld of %zu at code %d, noise %g mV, jitter %g ps rms, seed %llu\n",
                run.first_bit, run.first_bit + run.bit_count - 1, bits.size(), code, noise_mv, rj_ps,
                static_cast<unsigned long long>(seed));
    for (int phase = 0; phase < raistep::phases_per_ui; ++phase) {
        const auto& count = run.phases[phase];
        std::printf("phase = %d height_mv = %.3f errors = %lld expected_errors = %.6e\n", phase,
                    (count.lowest_one - count.highest_zero) * 1e3, count.errors, count.expected_errors);
    }
    const auto& best = run.phases[run.best_phase];
    std::printf("eye_height_mv = %.3f\n", run.eye.height * 1e3);
    std::printf("eye_width_ui = %.4f\n", run.eye.width_ui);
    std::printf("dj_ui = %.4f\n", run.eye.dj_ui);
    std::printf("best_phase = %d\n", run.best_phase);
    std::printf("bits_measured = %lld\n", run.bit_count);
    std::printf("slicer_errors = %lld\n", best.errors);
    std::printf("expected_errors = %.6e\n", best.expected_errors);
    return 0;
}

// The clean centre is the middle of the longest run of error-free codes, the lowest run on a tie.
int sweep(int argc, char** argv) {
    const Options options = parse(argc, argv, {"params", "loss-db", "bits", "pattern"}, {"params", "loss-db"});
    const auto count = static_cast<std::size_t>(whole(options, "bits", 1016, 1));
    const raistep::Pattern& pattern =
        raistep::pattern_named(options.count("pattern") ? options.at("pattern") : std::string("prbs7"));
    raistep::Model model = open_model(options);
    const std::vector<int> bits = raistep::prbs(pattern, count);
    if (options.count("pattern")) {
        std::printf("sweep on %zu bits of %s\n", count, pattern.name);
    }

    int best_first = -1;
    int best_length = 0;
    int run_first = -1;
    for (int code = 0; code <= raistep::top_code; ++code) {
        const raistep::EyeRun run = model.eye(bits, code, 32);
        std::printf("code = %d eye_height_mv = %.3f eye_width_ui = %.4f errors = %d bits = %d\n", code,
                    run.eye.height * 1e3, run.eye.width_ui, run.errors, run.bit_count);
        std::fflush(stdout);
        if (run.errors == 0) {
            if (run_first < 0) {
                run_first = code;
            }
            if (code - run_first + 1 > best_length) {
                best_first = run_first;
                best_length = code - run_first + 1;
            }
        } else {
            run_first = -1;
        }
    }
    const int centre = best_length > 0 ? (2 * best_first + best_length - 1) / 2 : -1;
    std::printf("clean_centre = %d\n", centre);
    return 0;
}

int pulse(int argc, char** argv) {
    const Options options = parse(argc, argv, {"params", "loss-db", "out"}, {"params", "loss-db"});
    raistep::Model model = open_model(options);
    const auto& response = model.response();
    const double unit_interval = model.parameters().unit_interval;
    const double interval = unit_interval / raistep::phases_per_ui;
    const auto count = static_cast<std::size_t>(std::ceil((response.window() + unit_interval) / interval)) + 1;

    // build one UI of unit current with the step's edges
    std::vector<double> values(count);
    std::size_t peak = 0;
    for (std::size_t index = 0; index < count; ++index) {
        const double time = static_cast<double>(index) * interval;
        values[index] = response(time) - response(time - unit_interval);
        if (values[index] > values[peak]) {
            peak = index;
        }
    }

    if (options.count("out")) {
        std::FILE* file = std::fopen(options.at("out").c_str(), "w");
        if (file == nullptr) {
            throw std::runtime_error(options.at("out") + ": cannot write the pulse");
        }
        std::fprintf(file, "# time_s far_end_v_per_a\n");
        for (std::size_t index = 0; index < count; ++index) {
            std::fprintf(file, "%.6e %.9e\n", static_cast<double>(index) * interval, values[index]);
        }
        if (std::fclose(file) != 0) {
            throw std::runtime_error(options.at("out") + ": cannot write the pulse");
        }
    }
    std::printf("length_m = %.5f\n", model.line().length);
    std::printf("flight_ps = %.2f\n", model.line().delay() * 1e12);
    std::printf("pulse_peak_v_per_a = %.6f\n", values[peak]);
    // refine the peak time by a parabola through its neighbours
    double peak_time = static_cast<double>(peak) * interval;
    if (peak > 0 && peak + 1 < count) {
        const double curve = values[peak - 1] - 2 * values[peak] + values[peak + 1];
        if (curve < 0) {
            peak_time += 0.5 * (values[peak - 1] - values[peak + 1]) / curve * interval;
        }
    }
    std::printf("pulse_peak_ps = %.2f\n", peak_time * 1e12);
    std::printf("settled_v_per_a = %.6f\n", response.settled());
    return 0;
}

// Near-end waveform into the characterisation's lumped load: the two near loads and the output
// capacitance against the two far legs, with no line and no far pad.
int near(int argc, char** argv) {
    const Options options = parse(argc, argv, {"params", "code", "bits", "out"}, {"params", "code", "bits", "out"});
    const int code = static_cast<int>(whole(options, "code", 0, 0));
    if (code > raistep::top_code) {
        throw std::runtime_error("option '--code' must be from 0 to " + std::to_string(raistep::top_code));
    }
    const std::vector<int> bits = read_bits(options.at("bits"));
    raistep::DriverParameters parameters = raistep::read_parameters(options.at("params"));
    parameters.far_pad = 0;
    raistep::StriplinePair line;
    line.length = 0;
    const raistep::Model model(parameters, line);
    std::printf("near end at code %d into %.2f ohm and %.1f fF a leg, corner %s\n", code,
                parameters.dc_resistance(), parameters.output_capacitance * 1e15, parameters.corner.c_str());
    print_offsets(parameters);

    const raistep::Waveform wave = model.waveform(bits, code, 0, 1, raistep::fine_steps_per_ui);
    std::FILE* file = std::fopen(options.at("out").c_str(), "w");
    if (file == nullptr) {
        throw std::runtime_error(options.at("out") + ": cannot write the waveform");
    }
    std::fprintf(file, "# time_s near_end_v\n");
    for (std::size_t index = 0; index < wave.values.size(); ++index) {
        std::fprintf(file, "%.9e %.9e\n", wave.start + wave.interval * static_cast<double>(index), wave.values[index]);
    }
    if (std::fclose(file) != 0) {
        throw std::runtime_error(options.at("out") + ": cannot write the waveform");
    }
    std::printf("bits_sent = %zu\n", bits.size());
    std::printf("samples_per_ui = %d\n", raistep::fine_steps_per_ui);
    return 0;
}

// Bits of a pattern from the all-ones state, as 0 and 1 characters, 64 to a line
int write_prbs(int argc, char** argv) {
    const Options options = parse(argc, argv, {"pattern", "bits", "out"}, {"pattern", "bits", "out"});
    const raistep::Pattern& pattern = raistep::pattern_named(options.at("pattern"));
    const auto count = static_cast<std::size_t>(whole(options, "bits", 0, 1));
    const std::vector<int> bits = raistep::prbs(pattern, count);
    std::FILE* file = std::fopen(options.at("out").c_str(), "w");
    if (file == nullptr) {
        throw std::runtime_error(options.at("out") + ": cannot write the bits");
    }
    for (std::size_t index = 0; index < bits.size(); ++index) {
        std::fputc('0' + bits[index], file);
        if (index % 64 == 63 || index + 1 == bits.size()) {
            std::fputc('\n', file);
        }
    }
    if (std::fclose(file) != 0) {
        throw std::runtime_error(options.at("out") + ": cannot write the bits");
    }
    std::printf("bits_written = %zu\n", bits.size());
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) {
        std::fprintf(stderr, "%s", usage);
        return 2;
    }
    const std::string command = argv[1];
    try {
        if (command == "eye") {
            return eye(argc, argv);
        }
        if (command == "long") {
            return long_run(argc, argv);
        }
        if (command == "sweep") {
            return sweep(argc, argv);
        }
        if (command == "pulse") {
            return pulse(argc, argv);
        }
        if (command == "near") {
            return near(argc, argv);
        }
        if (command == "prbs") {
            return write_prbs(argc, argv);
        }
        std::fprintf(stderr, "raistep_model: unknown command '%s'\n%s", command.c_str(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "raistep_model %s: %s\n", command.c_str(), error.what());
        return 1;
    }
}
