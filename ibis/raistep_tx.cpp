// Raistep AMI transmitter

#include "raistep_tx.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <iomanip>
#include <memory>
#include <set>
#include <sstream>
#include <stdexcept>

#define AMI_EXPORT __attribute__((visibility("default")))

namespace raistep_ami {

namespace {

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

// Read a code digit by digit, because strtol and stoi would bring in glibc 2.38's C23 strtol.
int whole_code(const std::string& value) {
    int code = value.empty() || value.size() > 2 ? -1 : 0;
    for (const char character : value) {
        code = character >= '0' && character <= '9' && code >= 0 ? 10 * code + (character - '0') : -1;
    }
    if (code < 0 || code > raistep::top_code) {
        throw std::runtime_error("post_code must be a whole number from 0 to " + std::to_string(raistep::top_code) +
                                 ", not '" + value + "'");
    }
    return code;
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
            settings.code = whole_code(value);
            settings.code_given = true;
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

double Offsets::earliest() const {
    return std::min({main_rise, main_fall, post_rise, post_fall});
}

// Run the driver at the top code through one rising and one falling bit, so that each stream
// steps once in each direction, and read back where it put each edge's crossing.
Offsets probe_offsets(const raistep::DriverParameters& parameters) {
    raistep::Driver driver(parameters, 0, 1);
    driver.settle(0, raistep::top_code);
    Offsets offsets;
    const int bits[] = {1, 1, 0, 0};
    double* slots[] = {&offsets.main_rise, &offsets.post_rise, &offsets.main_fall, &offsets.post_fall};
    for (int index = 0; index < 4; ++index) {
        std::vector<raistep::Edge> edges;
        driver.send(bits[index], raistep::top_code, edges);
        if (edges.size() != 1) {
            throw std::runtime_error("the driver gave " + std::to_string(edges.size()) +
                                     " edges where one was expected while its offsets were probed");
        }
        *slots[index] = edges.front().offset + parameters.step_lead;
    }
    return offsets;
}

namespace {

raistep::DriverParameters chosen_parameters(const Settings& settings) {
    if (!settings.driver_file.empty()) {
        return raistep::read_parameters(settings.driver_file);
    }
    std::string names;
    for (auto& corner : embedded_corners()) {
        if (corner.corner == settings.corner) {
            return corner;
        }
        names += (names.empty() ? "" : ", ") + corner.corner;
    }
    throw std::runtime_error("unknown corner '" + settings.corner + "' (the model holds " + names + ")");
}

}  // namespace

// Weights are fractions of the main current at code 0, so the output swings +-0.5 at code 0 as a
// stock transmitter does. A boundary where the stimulus keeps its bit is only known half a bit
// time later, so the output lags the stimulus by half a bit time, plus the largest advance that an
// edge offset and the step's lead ask for, and no edge comes before the stimulus that causes it.
Transmitter::Transmitter(const Settings& settings, double sample_interval, double bit_time)
    : settings_(settings),
      parameters_(chosen_parameters(settings)),
      sample_interval_(sample_interval),
      bit_time_(bit_time),
      driver_(parameters_, 0, 1) {
    if (!(bit_time >= 2 * sample_interval)) {
        throw std::runtime_error("the bit time must hold at least two samples");
    }
    if (settings.code < 0 || settings.code > raistep::top_code) {
        throw std::runtime_error("post_code must be from 0 to " + std::to_string(raistep::top_code));
    }

    scale_ = 1 / (2 * parameters_.main_current.front());
    // the driver's step starts its lead ahead of the crossing, a ramp starts at it
    offsets_ = probe_offsets(parameters_);
    const double lead = settings.driver_step ? parameters_.step_lead : 0.0;
    start_shift_ = parameters_.step_lead - lead;
    lag_ = bit_time_ / 2 + std::max(0.0, lead - offsets_.earliest());
    shape_length_ = settings.driver_step ? parameters_.step_length() : sample_interval_;
    shape_final_ = settings.driver_step ? parameters_.step.back() : 1.0;
    rising_ = step_edges(0, 1);
    falling_ = step_edges(1, 0);
}

// edges of a settled bit followed by a run of the other, boundary 0 at time 0
std::vector<Transmitter::Placed> Transmitter::step_edges(int from, int to) const {
    raistep::Driver driver(parameters_, 0, 1);
    std::vector<raistep::Edge> edges;
    driver.settle(from, settings_.code);
    for (int boundary = 0; boundary < 3; ++boundary) {
        driver.send(to, settings_.code, edges);
    }
    std::vector<Placed> placed;
    for (const auto& edge : edges) {
        placed.push_back({static_cast<double>(edge.boundary) * bit_time_ + edge.offset + start_shift_ + lag_,
                          edge.amplitude * scale_});
    }
    return placed;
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

// Response to a stimulus step from -0.5 to +0.5 at time 0: the mean of the driver's rising step
// and its falling step turned over, so each direction's offset counts half.
double Transmitter::step_response(double time) const {
    double value = 0;
    for (const auto& edge : rising_) {
        value += edge.amplitude * shape(time - edge.time) / 2;
    }
    for (const auto& edge : falling_) {
        value -= edge.amplitude * shape(time - edge.time) / 2;
    }
    return value;
}

void Transmitter::filter_impulse(double* impulse_matrix, long row_size, long aggressors) const {
    if (impulse_matrix == nullptr || row_size < 1 || aggressors < 0) {
        throw std::runtime_error("AMI_Init needs an impulse matrix of at least one row");
    }

    // refuse a non-finite impulse before touching it
    const auto rows = static_cast<std::size_t>(row_size);
    const auto columns = static_cast<std::size_t>(aggressors) + 1;
    for (std::size_t index = 0; index < rows * columns; ++index) {
        if (!std::isfinite(impulse_matrix[index])) {
            throw std::runtime_error("the impulse response is not finite at row " + std::to_string(index % rows + 1) +
                                     " of column " + std::to_string(index / rows + 1));
        }
    }

    // build the tap filter kernel from the step response
    double reach = shape_length_;
    for (const auto& edge : rising_) {
        reach = std::max(reach, edge.time + shape_length_);
    }
    for (const auto& edge : falling_) {
        reach = std::max(reach, edge.time + shape_length_);
    }
    const auto length = static_cast<std::size_t>(std::ceil(reach / sample_interval_)) + 2;
    std::vector<double> kernel(length);
    double previous = 0;
    for (std::size_t index = 0; index < length; ++index) {
        const double value = step_response(static_cast<double>(index) * sample_interval_);
        kernel[index] = value - previous;
        previous = value;
    }

    // filter each column in place
    std::vector<double> row(rows);
    for (std::size_t column = 0; column < columns; ++column) {
        double* impulse = impulse_matrix + column * rows;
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

void Transmitter::send(int bit, double boundary) {
    fresh_.clear();
    driver_.send(bit, settings_.code, fresh_);
    for (const auto& edge : fresh_) {
        edges_.push_back({boundary + edge.offset + start_shift_ + lag_, edge.amplitude * scale_});
    }
}

// A stimulus edge is its 0 crossing, interpolated between samples, plus half a sample, so a
// stimulus that steps between two samples changes bit on the later one. Each crossing is a
// boundary, and so is every bit time after it until the next crossing, which is taken as a
// repeated bit once half a bit time has passed without one.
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
        const int bit = stimulus > 0 ? 1 : 0;
        const double time = static_cast<double>(sample_) * sample_interval_;

        // start settled on the first bit
        if (!started_) {
            started_ = true;
            bit_ = bit;
            driver_.settle(bit, settings_.code);
            level_ = shape_final_ * driver_.current() * scale_;
        }

        // send repeated bits up to the crossing or the present sample, then the crossing
        const bool crossed = bit != bit_;
        double crossing = time;
        if (crossed) {
            crossing = (static_cast<double>(sample_ - 1) + previous_ / (previous_ - stimulus) + 0.5) * sample_interval_;
        }
        while (clocked_ && boundary_ + 1.5 * bit_time_ <= crossing) {
            boundary_ += bit_time_;
            send(bit_, boundary_);
        }
        if (crossed) {
            clocked_ = true;
            boundary_ = crossing;
            bit_ = bit;
            send(bit_, boundary_);
        }
        previous_ = stimulus;

        // settle the finished edges and sum the others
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
    const double reference = parameters_.main_current.front();
    std::ostringstream text;
    text << std::setprecision(4) << "corner " << parameters_.corner << " from " << parameters_.source
         << ", post_code " << settings_.code << (settings_.code_given ? "" : " (the .ami default)")
         << ", main weight " << parameters_.main_current[settings_.code] / reference << " and post weight "
         << parameters_.post_current[settings_.code] / reference << " of the code-0 main current ("
         << reference * 1e3 << " mA), edge offsets main " << offsets_.main_rise * 1e12 << "/"
         << offsets_.main_fall * 1e12 << " ps and post " << offsets_.post_rise * 1e12 << "/"
         << offsets_.post_fall * 1e12 << " ps (rising/falling data), edges "
         << (settings_.driver_step ? "shaped by the driver's step" : "unshaped") << ", characterised at "
         << std::fixed << std::setprecision(1) << 1e-9 / parameters_.unit_interval << " Gb/s, lane checked at "
         << checked_rates() << std::defaultfloat << std::setprecision(4);
    if (std::abs(bit_time_ - parameters_.unit_interval) > 1e-3 * parameters_.unit_interval) {
        text << ", note that this bit time is not the characterised one";
    }
    text << ", output lag " << lag_ * 1e12 << " ps";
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
    std::ostringstream timing;
    timing << std::setprecision(6) << "sample interval " << sample_interval * 1e12 << " ps, bit time "
           << bit_time * 1e12 << " ps";
    long status = 1;
    try {
        if (!std::isfinite(sample_interval) || !(sample_interval > 0) || !std::isfinite(bit_time) ||
            !(bit_time > 0)) {
            throw std::runtime_error("the sample interval and bit time must be finite and above 0");
        }
        const raistep_ami::Node root = raistep_ami::parse_tree(AMI_parameters_in ? AMI_parameters_in : "");
        if (!root.name.empty()) {
            instance->root = root.name;
        }
        instance->transmitter = std::make_unique<raistep_ami::Transmitter>(raistep_ami::read_settings(root),
                                                                          sample_interval, bit_time);
        instance->transmitter->filter_impulse(impulse_matrix, row_size, aggressors);
        instance->message = "raistep_tx: " + timing.str() + ", " + instance->transmitter->summary();
    } catch (const std::exception& error) {
        instance->transmitter.reset();
        instance->message = "raistep_tx: AMI_Init failed at " + timing.str() + ": " + error.what();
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
