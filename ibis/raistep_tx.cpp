// Raistep AMI transmitter

#include "raistep_tx.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <memory>
#include <set>
#include <sstream>
#include <stdexcept>

#define AMI_EXPORT __attribute__((visibility("default")))

namespace raistep_ami {

namespace {

constexpr auto main_stream = raistep::Stream::main;
constexpr auto post_stream = raistep::Stream::post;

double offset(const raistep::DriverParameters& parameters, raistep::Stream stream, bool rising) {
    return parameters.edge_offset(stream, rising);
}

// Split an AMI parameter string into parentheses, quoted strings and bare words.
std::vector<std::string> tokens(const std::string& text) {
    std::vector<std::string> result;
    std::size_t index = 0;
    while (index < text.size()) {
        const char character = text[index];
        if (std::isspace(static_cast<unsigned char>(character))) {
            ++index;
        } else if (character == '(' || character == ')') {
            result.emplace_back(1, character);
            ++index;
        } else if (character == '"') {
            const auto close = text.find('"', index + 1);
            if (close == std::string::npos) {
                throw std::runtime_error("the parameter string has an unclosed quote");
            }
            result.push_back(text.substr(index, close - index + 1));
            index = close + 1;
        } else {
            const auto end = text.find_first_of(" \t\r\n()\"", index);
            const auto stop = end == std::string::npos ? text.size() : end;
            result.push_back(text.substr(index, stop - index));
            index = stop;
        }
    }
    return result;
}

Node branch(const std::vector<std::string>& words, std::size_t& index) {
    if (index >= words.size() || words[index] != "(") {
        throw std::runtime_error("the parameter string does not open with '('");
    }
    ++index;
    Node node;

    // A tool may leave the root unnamed.
    if (index < words.size() && words[index] != "(" && words[index] != ")") {
        node.name = words[index++];
    }
    while (index < words.size() && words[index] != ")") {
        if (words[index] == "(") {
            node.children.push_back(branch(words, index));
        } else {
            node.values.push_back(words[index++]);
        }
    }
    if (index >= words.size()) {
        throw std::runtime_error("the parameter string has an unclosed '('");
    }
    ++index;
    return node;
}

std::string unquoted(const std::string& word) {
    if (word.size() >= 2 && word.front() == '"' && word.back() == '"') {
        return word.substr(1, word.size() - 2);
    }
    return word;
}

const std::string& only_value(const Node& node) {
    if (node.values.size() != 1 || !node.children.empty()) {
        throw std::runtime_error("parameter '" + node.name + "' needs exactly one value");
    }
    return node.values.front();
}

}  // namespace

Node parse_tree(const std::string& text) {
    const auto words = tokens(text);
    std::size_t index = 0;
    Node root = branch(words, index);
    if (index != words.size()) {
        throw std::runtime_error("the parameter string has text after its closing ')'");
    }
    return root;
}

Settings read_settings(const Node& root) {
    if (!root.values.empty()) {
        throw std::runtime_error("the parameter string holds a bare value '" + root.values.front() + "'");
    }
    Settings settings;
    std::set<std::string> seen;
    for (const Node& node : root.children) {
        if (!seen.insert(node.name).second) {
            throw std::runtime_error("parameter '" + node.name + "' is given twice");
        }
        const std::string value = unquoted(only_value(node));
        if (node.name == "post_code") {
            char* end = nullptr;
            const long code = std::strtol(value.c_str(), &end, 10);
            if (value.empty() || *end != '\0' || code < 0 || code > raistep::top_code) {
                throw std::runtime_error("post_code must be a whole number from 0 to " +
                                         std::to_string(raistep::top_code) + ", not '" + value + "'");
            }
            settings.code = static_cast<int>(code);
        } else if (node.name == "corner") {
            settings.corner = value;
        } else if (node.name == "driver_step") {
            if (value != "True" && value != "False") {
                throw std::runtime_error("driver_step must be True or False, not '" + value + "'");
            }
            settings.driver_step = value == "True";
        } else if (node.name == "driver_file") {
            settings.driver_file = value;
        } else {
            throw std::runtime_error("unknown parameter '" + node.name +
                                     "' (the model takes post_code, corner, driver_step and driver_file)");
        }
    }
    return settings;
}

// Weights are fractions of the main current at code 0, so the output swings +-0.5 at code 0 as a
// stock transmitter does. The output lags the stimulus by the largest advance that a skew asks
// for, so that no edge comes before the stimulus edge that causes it.
Transmitter::Transmitter(const Settings& settings, double sample_interval, double bit_time)
    : settings_(settings), sample_interval_(sample_interval), bit_time_(bit_time) {
    if (!(sample_interval > 0) || !(bit_time >= 2 * sample_interval)) {
        throw std::runtime_error("the bit time must hold at least two samples, not " + std::to_string(bit_time) +
                                 " s at " + std::to_string(sample_interval) + " s a sample");
    }
    if (settings.code < 0 || settings.code > raistep::top_code) {
        throw std::runtime_error("post_code must be from 0 to " + std::to_string(raistep::top_code));
    }

    // take the corner's data or the named file
    if (settings.driver_file.empty()) {
        std::string names;
        bool found = false;
        for (auto& corner : embedded_corners()) {
            names += (names.empty() ? "" : ", ") + corner.corner;
            if (corner.corner == settings.corner) {
                parameters_ = corner;
                found = true;
            }
        }
        if (!found) {
            throw std::runtime_error("unknown corner '" + settings.corner + "' (the model holds " + names + ")");
        }
    } else {
        parameters_ = raistep::read_parameters(settings.driver_file);
    }

    const double reference = parameters_.main_current.front();
    main_weight_ = parameters_.main_current[settings.code] / reference;
    post_weight_ = parameters_.post_current[settings.code] / reference;
    lag_ = std::max({0.0, -offset(parameters_, main_stream, true),
                     -offset(parameters_, main_stream, false),
                     -offset(parameters_, post_stream, true),
                     -offset(parameters_, post_stream, false)});
    shape_length_ = settings.driver_step ? parameters_.step_length() : sample_interval_;
    shape_final_ = settings.driver_step ? parameters_.step.back() : 1.0;
}

// Without the driver's step an edge is a ramp over one sample, which places it exactly in time.
double Transmitter::shape(double time) const {
    if (time <= 0) {
        return 0;
    }
    if (!settings_.driver_step) {
        return std::min(time / sample_interval_, 1.0);
    }
    return parameters_.step_at(time);
}

// response to a stimulus step from -0.5 to +0.5 at time 0, with each stream at its mean skew
double Transmitter::step_response(double time) const {
    const double main_offset =
        lag_ + (offset(parameters_, main_stream, true) + offset(parameters_, main_stream, false)) / 2;
    const double post_offset = lag_ + bit_time_ +
        (offset(parameters_, post_stream, true) + offset(parameters_, post_stream, false)) / 2;
    return main_weight_ * shape(time - main_offset) - post_weight_ * shape(time - post_offset);
}

void Transmitter::filter_impulse(double* impulse_matrix, long row_size, long aggressors) const {
    if (impulse_matrix == nullptr || row_size < 1 || aggressors < 0) {
        throw std::runtime_error("AMI_Init needs an impulse matrix of at least one row");
    }

    // build the tap filter kernel from the step response
    const double reach = lag_ + bit_time_ + std::abs(offset(parameters_, post_stream, true)) +
                         std::abs(offset(parameters_, post_stream, false)) + shape_length_;
    const auto length = static_cast<std::size_t>(std::ceil(reach / sample_interval_)) + 2;
    std::vector<double> kernel(length);
    double previous = 0;
    for (std::size_t index = 0; index < length; ++index) {
        const double value = step_response(static_cast<double>(index) * sample_interval_);
        kernel[index] = value - previous;
        previous = value;
    }

    // filter each row in place
    const auto rows = static_cast<std::size_t>(row_size);
    std::vector<double> row(rows);
    for (long column = 0; column <= aggressors; ++column) {
        double* impulse = impulse_matrix + static_cast<std::size_t>(column) * rows;
        std::copy(impulse, impulse + rows, row.begin());
        for (std::size_t index = 0; index < rows; ++index) {
            const std::size_t last = std::min(index + 1, length);
            double sum = 0;
            for (std::size_t tap = 0; tap < last; ++tap) {
                sum += kernel[tap] * row[index - tap];
            }
            impulse[index] = sum;
        }
    }
}

// A stimulus edge is its 0 crossing, interpolated between samples, plus half a sample, so a
// stimulus that steps between two samples changes bit on the later one. The main stream follows it
// and the post stream follows one bit time later, the post current subtracted.
void Transmitter::get_wave(double* wave, long size) {
    if (wave == nullptr || size < 0) {
        throw std::runtime_error("AMI_GetWave needs a waveform");
    }
    for (long index = 0; index < size; ++index) {
        const double stimulus = wave[index];
        if (!std::isfinite(stimulus)) {
            throw std::runtime_error("the stimulus holds a value that is not finite at sample " +
                                     std::to_string(sample_ + 1));
        }
        const int sign = stimulus > 0 ? 1 : -1;

        // start settled, or add the two edges of a new bit
        if (!started_) {
            started_ = true;
            state_ = sign;
            level_ = shape_final_ * (main_weight_ - post_weight_) * sign / 2;
        } else if (sign != state_) {
            const double fraction = previous_ / (previous_ - stimulus);
            const double crossing = (static_cast<double>(sample_ - 1) + fraction + 0.5) * sample_interval_;
            const bool rise = sign > 0;
            edges_.push_back({crossing + lag_ + offset(parameters_, main_stream, rise), main_weight_ * sign});
            if (post_weight_ != 0) {
                const double post_time = crossing + lag_ + bit_time_ + offset(parameters_, post_stream, rise);
                edges_.push_back({post_time, -post_weight_ * sign});
            }
            state_ = sign;
        }
        previous_ = stimulus;

        // settle the finished edges and sum the others
        const double time = static_cast<double>(sample_) * sample_interval_;
        double value = 0;
        for (auto edge = edges_.begin(); edge != edges_.end();) {
            const double since = time - edge->time;
            if (since >= shape_length_) {
                level_ += shape_final_ * edge->amplitude;
                edge = edges_.erase(edge);
            } else {
                value += edge->amplitude * shape(since);
                ++edge;
            }
        }
        wave[index] = level_ + value;
        ++sample_;
    }
}

std::string Transmitter::summary() const {
    std::ostringstream text;
    text.precision(4);
    text << "raistep_tx: corner " << parameters_.corner << " from " << parameters_.source << ", post_code "
         << settings_.code << ", main weight " << main_weight_ << " and post weight " << post_weight_
         << " of the code-0 main current (" << parameters_.main_current.front() * 1e3 << " mA), edge offsets main "
         << offset(parameters_, main_stream, true) * 1e12 << "/" << offset(parameters_, main_stream, false) * 1e12
         << " ps and post " << offset(parameters_, post_stream, true) * 1e12 << "/"
         << offset(parameters_, post_stream, false) * 1e12
         << " ps (rise/fall), edges " << (settings_.driver_step ? "shaped by the driver's step" : "unshaped")
         << ", output lag " << lag_ * 1e12 << " ps";
    if (std::abs(bit_time_ - parameters_.unit_interval) > 1e-3 * parameters_.unit_interval) {
        text << ", note that the driver was characterised at a bit time of " << parameters_.unit_interval * 1e12
             << " ps";
    }
    return text.str();
}

}  // namespace raistep_ami

namespace {

// What one AMI_Init hands out, kept until AMI_Close so that the strings stay valid
struct Instance {
    std::unique_ptr<raistep_ami::Transmitter> transmitter;
    std::string root = "raistep_tx";
    std::string message;
    std::string parameters_out;
};

}  // namespace

extern "C" {

AMI_EXPORT long AMI_Init(double* impulse_matrix, long row_size, long aggressors, double sample_interval,
                         double bit_time, char* AMI_parameters_in, char** AMI_parameters_out,
                         void** AMI_memory_handle, char** msg) {
    if (AMI_memory_handle == nullptr) {
        return 0;
    }
    Instance* instance = nullptr;
    try {
        instance = new Instance;
    } catch (...) {
        return 0;
    }
    *AMI_memory_handle = instance;
    long status = 1;
    try {
        const raistep_ami::Node root = raistep_ami::parse_tree(AMI_parameters_in ? AMI_parameters_in : "");
        if (!root.name.empty()) {
            instance->root = root.name;
        }
        instance->transmitter = std::make_unique<raistep_ami::Transmitter>(raistep_ami::read_settings(root),
                                                                          sample_interval, bit_time);
        instance->transmitter->filter_impulse(impulse_matrix, row_size, aggressors);
        instance->message = instance->transmitter->summary();
    } catch (const std::exception& error) {
        instance->transmitter.reset();
        instance->message = std::string("raistep_tx: AMI_Init failed: ") + error.what();
        status = 0;
    }
    instance->parameters_out = "(" + instance->root + ")";
    if (AMI_parameters_out != nullptr) {
        *AMI_parameters_out = instance->parameters_out.data();
    }
    if (msg != nullptr) {
        *msg = instance->message.data();
    }
    return status;
}

// A transmitter returns no clock times, which -1 in the first place says.
AMI_EXPORT long AMI_GetWave(double* wave, long wave_size, double* clock_times, char** AMI_parameters_out,
                            void* AMI_memory) {
    auto* instance = static_cast<Instance*>(AMI_memory);
    if (instance == nullptr || !instance->transmitter) {
        return 0;
    }
    try {
        instance->transmitter->get_wave(wave, wave_size);
    } catch (const std::exception& error) {
        instance->message = std::string("raistep_tx: AMI_GetWave failed: ") + error.what();
        return 0;
    }
    if (clock_times != nullptr) {
        clock_times[0] = -1;
    }
    if (AMI_parameters_out != nullptr) {
        *AMI_parameters_out = instance->parameters_out.data();
    }
    return 1;
}

AMI_EXPORT long AMI_Close(void* AMI_memory) {
    delete static_cast<Instance*>(AMI_memory);
    return 1;
}

}  // extern "C"
