// Driver parameter file

#include "raistep_model.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <utility>

namespace raistep {

namespace {

constexpr int code_count = top_code + 1;
constexpr double longest_step_spacing = 2e-12;
constexpr double shortest_step = 300e-12;

struct Key {
    const char* name;
    int count;  // 0 for a list of any length
};

const Key keys[] = {
    {"corner", 1},
    {"vdd_v", 1},
    {"temp_c", 1},
    {"unit_interval_ps", 1},
    {"load_ohms", 1},
    {"termination_ohms", 1},
    {"output_ff", 1},
    {"far_pad_ff", 1},
    {"main_ma", code_count},
    {"post_ma", code_count},
    {"step_ps", 0},
    {"step", 0},
    {"pad_delay_main_rise_ps", 1},
    {"pad_delay_main_fall_ps", 1},
    {"pad_delay_post_rise_ps", 1},
    {"pad_delay_post_fall_ps", 1},
    {"resync_delay_main_rise_ps", 1},
    {"resync_delay_main_fall_ps", 1},
    {"resync_delay_post_rise_ps", 1},
    {"resync_delay_post_fall_ps", 1},
};

// Keys of the format that took single-ended skews and the pad alone
const char* const retired_keys[] = {"near_pad_ff", "skew_main_rise_ps", "skew_main_fall_ps", "skew_post_rise_ps",
                                    "skew_post_fall_ps"};

struct Entry {
    int line = 0;
    std::vector<std::string> words;
    std::vector<double> values;
};

std::string trim(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) {
        return "";
    }
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

[[noreturn]] void fail(const std::string& where, const std::string& message) {
    throw std::runtime_error(where + ": " + message);
}

}  // namespace

DriverParameters read_parameters(const std::string& path) {
    std::ifstream file(path);
    if (!file) {
        throw std::runtime_error(path + ": cannot open the driver parameter file");
    }

    // split each line into a key and its values
    std::map<std::string, Entry> entries;
    std::string text;
    int number = 0;
    while (std::getline(file, text)) {
        ++number;
        const std::string where = path + ":" + std::to_string(number);
        const auto hash = text.find('#');
        const std::string line = trim(text.substr(0, hash));
        if (line.empty()) {
            continue;
        }
        const auto equals = line.find('=');
        if (equals == std::string::npos) {
            fail(where, "expected 'name = value', got '" + line + "'");
        }
        const std::string name = trim(line.substr(0, equals));
        for (const char* retired : retired_keys) {
            if (name == retired) {
                fail(where, "key '" + name + "' is from the old format, which the model no longer reads; " +
                                "characterise the corner again to get output_ff and the crossing delays");
            }
        }
        const Key* key = nullptr;
        for (const auto& candidate : keys) {
            if (name == candidate.name) {
                key = &candidate;
            }
        }
        if (key == nullptr) {
            fail(where, "unknown key '" + name + "'");
        }
        if (entries.count(name)) {
            fail(where, "key '" + name + "' repeats the one on line " + std::to_string(entries[name].line));
        }
        Entry entry;
        entry.line = number;
        std::istringstream stream(line.substr(equals + 1));
        for (std::string word; stream >> word;) {
            entry.words.push_back(word);
        }
        if (entry.words.empty()) {
            fail(where, "key '" + name + "' has no value");
        }
        if (key->count > 0 && static_cast<int>(entry.words.size()) != key->count) {
            fail(where, "key '" + name + "' needs " + std::to_string(key->count) + " values, got " +
                            std::to_string(entry.words.size()));
        }

        // parse the numbers of every key but the corner
        if (name != "corner") {
            for (const auto& word : entry.words) {
                char* end = nullptr;
                const double value = std::strtod(word.c_str(), &end);
                if (end == word.c_str() || *end != '\0' || !std::isfinite(value)) {
                    fail(where, "key '" + name + "' has a value that is not a finite number: '" + word + "'");
                }
                entry.values.push_back(value);
            }
        }
        entries[name] = entry;
    }

    for (const auto& key : keys) {
        if (!entries.count(key.name)) {
            fail(path, "missing key '" + std::string(key.name) + "'");
        }
    }

    // check each value in its own units before converting
    auto where = [&](const char* name) { return path + ":" + std::to_string(entries[name].line); };
    auto scalar = [&](const char* name) { return entries[name].values.front(); };
    auto positive = [&](const char* name) {
        const double value = scalar(name);
        if (!(value > 0)) {
            fail(where(name), "key '" + std::string(name) + "' must be above 0");
        }
        return value;
    };

    DriverParameters parameters;
    parameters.source = path;
    parameters.corner = entries["corner"].words.front();
    parameters.vdd = positive("vdd_v");
    parameters.temperature = scalar("temp_c");
    parameters.unit_interval = positive("unit_interval_ps") * 1e-12;
    parameters.load = positive("load_ohms");
    parameters.termination = positive("termination_ohms");
    parameters.output_capacitance = positive("output_ff") * 1e-15;
    parameters.far_pad = positive("far_pad_ff") * 1e-15;

    for (double value : entries["main_ma"].values) {
        if (!(value > 0)) {
            fail(where("main_ma"), "key 'main_ma' must hold currents above 0");
        }
        parameters.main_current.push_back(value * 1e-3);
    }
    for (double value : entries["post_ma"].values) {
        parameters.post_current.push_back(value * 1e-3);
    }
    if (std::abs(parameters.post_current[0]) > 0.01 * parameters.main_current[0]) {
        fail(where("post_ma"), "key 'post_ma' must give 0 at code 0");
    }

    // check that the step axis is uniform from 0
    const auto& times = entries["step_ps"].values;
    const auto& step = entries["step"].values;
    if (times.size() < 2) {
        fail(where("step_ps"), "key 'step_ps' needs at least two values");
    }
    if (step.size() != times.size()) {
        fail(where("step"), "key 'step' has " + std::to_string(step.size()) + " values where step_ps has " +
                                std::to_string(times.size()));
    }
    const double spacing = (times.back() - times.front()) / static_cast<double>(times.size() - 1);
    if (times.front() > 0 || !(spacing > 0) || spacing > longest_step_spacing * 1e12 * (1 + 1e-9)) {
        fail(where("step_ps"), "key 'step_ps' must start at or before 0 and rise at most 2 ps a point");
    }
    for (std::size_t index = 0; index < times.size(); ++index) {
        if (std::abs(times[index] - times.front() - spacing * static_cast<double>(index)) > 1e-2 * spacing) {
            fail(where("step_ps"), "key 'step_ps' is not uniform at value " + std::to_string(index + 1));
        }
    }
    const double lead_points = -times.front() / spacing;
    if (std::abs(lead_points - std::round(lead_points)) > 1e-2) {
        fail(where("step_ps"), "key 'step_ps' must hold 0, the edge's crossing, on its grid");
    }
    if (times.back() < shortest_step * 1e12 * (1 - 1e-9)) {
        fail(where("step_ps"), "key 'step_ps' must reach at least 300 ps after 0");
    }
    if (std::abs(step.front()) > 0.02 || std::abs(step.back() - 1) > 0.02) {
        fail(where("step"), "key 'step' must run from 0 to 1");
    }
    parameters.step_interval = spacing * 1e-12;
    parameters.step = step;
    parameters.step_lead = std::round(lead_points) * parameters.step_interval;

    // read the crossing delays, which must lie within one unit interval
    const std::pair<const char*, double DriverParameters::*> delays[] = {
        {"pad_delay_main_rise_ps", &DriverParameters::pad_delay_main_rise},
        {"pad_delay_main_fall_ps", &DriverParameters::pad_delay_main_fall},
        {"pad_delay_post_rise_ps", &DriverParameters::pad_delay_post_rise},
        {"pad_delay_post_fall_ps", &DriverParameters::pad_delay_post_fall},
        {"resync_delay_main_rise_ps", &DriverParameters::resync_delay_main_rise},
        {"resync_delay_main_fall_ps", &DriverParameters::resync_delay_main_fall},
        {"resync_delay_post_rise_ps", &DriverParameters::resync_delay_post_rise},
        {"resync_delay_post_fall_ps", &DriverParameters::resync_delay_post_fall},
    };
    for (const auto& [name, member] : delays) {
        const double delay = scalar(name) * 1e-12;
        if (std::abs(delay) >= parameters.unit_interval) {
            fail(where(name), "key '" + std::string(name) + "' must be shorter than one unit interval");
        }
        parameters.*member = delay;
    }
    return parameters;
}

// Only the spread of the pad delays moves edges, so they are taken from the mean of the main stream's
// two, which keeps the main edges centred on their boundaries.
double DriverParameters::edge_offset(Stream stream, bool rising) const {
    double delay = 0;
    if (stream == Stream::main) {
        delay = rising ? pad_delay_main_rise : pad_delay_main_fall;
    } else {
        delay = rising ? pad_delay_post_rise : pad_delay_post_fall;
    }
    return delay - (pad_delay_main_rise + pad_delay_main_fall) / 2;
}

double DriverParameters::step_at(double time) const {
    if (time <= 0) {
        return step.front();
    }
    const double position = time / step_interval;
    const auto index = static_cast<std::size_t>(position);
    if (index + 1 >= step.size()) {
        return step.back();
    }
    const double fraction = position - static_cast<double>(index);
    return step[index] + fraction * (step[index + 1] - step[index]);
}

// two near-end loads in parallel with the far-end termination
double DriverParameters::dc_resistance() const {
    const double near = 2 * load;
    const double far = 2 * termination;
    return near * far / (near + far);
}

}  // namespace raistep
