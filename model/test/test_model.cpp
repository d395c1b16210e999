// Model tests

#include "raistep_model.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

using raistep::DriverParameters;
using raistep::Model;

std::string cases;
int passed = 0;
int failed = 0;

void check(bool condition, const std::string& message) {
    if (!condition) {
        throw std::runtime_error(message);
    }
}

void run(const char* name, const std::function<void()>& test) {
    std::printf("  %-44s ", name);
    std::fflush(stdout);
    try {
        test();
        ++passed;
        std::printf("ok\n");
    } catch (const std::exception& error) {
        ++failed;
        std::printf("FAILED: %s\n", error.what());
    }
    std::fflush(stdout);
}

DriverParameters nominal() {
    return raistep::read_parameters(cases + "/model_nominal.params");
}

std::vector<int> runs_of(int first, int length, int count) {
    std::vector<int> bits;
    for (int run = 0; run < count; ++run) {
        bits.insert(bits.end(), length, (first + run) % 2);
    }
    return bits;
}

// near-end conductance in parallel with the line resistance and far termination, divided down
double dc_transimpedance(const DriverParameters& parameters, double length) {
    const double line = 2 * 7.8 * length;
    const double far = 2 * parameters.termination;
    const double near = 2 * parameters.load;
    return near * (line + far) / (near + line + far) * far / (line + far);
}

void test_prbs7() {
    const auto bits = raistep::prbs7(16);
    const std::vector<int> expected = {0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0};
    check(bits == expected, "first 16 bits differ from x^7 + x^6 + 1 from state 0x7F");
    const auto period = raistep::prbs7(254);
    for (int index = 0; index < 127; ++index) {
        check(period[index] == period[index + 127], "sequence does not repeat after 127 bits");
    }
}

// Bit-by-bit check of s[n] = s[n - order] xor s[n - tap]
bool obeys(const std::vector<int>& bits, int order, int tap) {
    for (std::size_t index = static_cast<std::size_t>(order); index < bits.size(); ++index) {
        if (bits[index] != (bits[index - order] ^ bits[index - tap])) {
            return false;
        }
    }
    return true;
}

void test_patterns() {
    // hand-stepped from the all-ones state
    std::vector<int> expected15(14, 0);
    expected15.push_back(1);
    expected15.insert(expected15.end(), 13, 0);
    expected15.insert(expected15.end(), {1, 1});
    check(raistep::prbs(raistep::prbs15_pattern, 30) == expected15, "first 30 bits differ from x^15 + x^14 + 1");
    std::vector<int> expected31(28, 0);
    expected31.insert(expected31.end(), 3, 1);
    expected31.insert(expected31.end(), 25, 0);
    expected31.insert(expected31.end(), 6, 1);
    expected31.push_back(0);
    check(raistep::prbs(raistep::prbs31_pattern, 63) == expected31, "first 63 bits differ from x^31 + x^28 + 1");
    check(raistep::prbs(raistep::prbs7_pattern, 500) == raistep::prbs7(500), "PRBS7 by pattern differs");

    // recurrence over a long stretch, and none of the neighbouring tap pairs
    const auto bits31 = raistep::prbs(raistep::prbs31_pattern, 400000);
    const auto bits15 = raistep::prbs(raistep::prbs15_pattern, 70000);
    check(obeys(bits31, 31, 28), "PRBS31 does not follow s[n] = s[n-31] xor s[n-28]");
    check(obeys(bits15, 15, 14), "PRBS15 does not follow s[n] = s[n-15] xor s[n-14]");
    for (int tap : {3, 27, 29, 30}) {
        check(!obeys(bits31, 31, tap), "PRBS31 also follows tap " + std::to_string(tap));
    }
    for (int tap : {1, 13}) {
        check(!obeys(bits15, 15, tap), "PRBS15 also follows tap " + std::to_string(tap));
    }
    check(!obeys(bits15, 31, 28) && !obeys(bits31, 15, 14), "one pattern follows the other's recurrence");

    // PRBS15 repeats after 32767 bits and after no divisor of it (7 x 31 x 151)
    for (int index = 0; index < 32767; ++index) {
        check(bits15[index] == bits15[index + 32767], "PRBS15 does not repeat after 32767 bits");
    }
    for (int shorter : {4681, 1057, 217}) {
        bool same = true;
        for (int index = 0; index < 32767 && same; ++index) {
            same = bits15[index] == bits15[index + shorter];
        }
        check(!same, "PRBS15 repeats after " + std::to_string(shorter) + " bits");
    }

    // names, numbers and seeds
    check(raistep::pattern_named("prbs31").order == 31 && raistep::pattern_numbered(1).order == 15,
          "patterns by name or number are wrong");
    auto refused = [](const std::function<void()>& call, const std::string& what) {
        try {
            call();
        } catch (const std::exception&) {
            return;
        }
        throw std::runtime_error(what + " was accepted");
    };
    refused([] { raistep::pattern_named("prbs23"); }, "pattern prbs23");
    refused([] { raistep::pattern_named("PRBS7 "); }, "pattern 'PRBS7 '");
    refused([] { raistep::pattern_numbered(3); }, "pattern number 3");
    refused([] { raistep::prbs(raistep::prbs15_pattern, 10, 0x8000); }, "a 16-bit PRBS15 seed");
    refused([] { raistep::prbs7(10, 0); }, "PRBS7 seed 0");
}

void test_line() {
    const auto line = raistep::line_for_loss(14.0);
    check(std::abs(line.length - 2.0885) < 1e-3, "14 dB line is " + std::to_string(line.length) + " m, not 2.09 m");
    check(std::abs(line.loss_db() - 14.0) < 1e-6, "loss of the found line is not 14 dB");
    check(std::abs(line.delay() - 14.03e-9) < 0.05e-9, "flight is " + std::to_string(line.delay() * 1e12) + " ps");
    bool refused = false;
    try {
        raistep::line_for_loss(0.4);
    } catch (const std::exception&) {
        refused = true;
    }
    check(refused, "a loss below 0.5 dB was accepted");
}

// Code 0 settles at R I_m on the shortest line that line_for_loss gives. On a 1 cm line, whose
// skin-effect tail is small enough, the first bit after a transition at code 12 gives R (I_m + I_p)
// and a long run R (I_m - I_p).
void test_driver_levels() {
    DriverParameters parameters = nominal();
    parameters.output_capacitance = parameters.far_pad = 1e-18;
    const double unit_interval = parameters.unit_interval;
    const auto bits = runs_of(0, 40, 6);

    Model short_line(parameters, 0.5);
    double resistance = dc_transimpedance(parameters, short_line.line().length);
    check(std::abs(short_line.response().settled() / resistance - 1) < 1e-3, "settled edge response is not R");
    const double level = short_line.waveform(bits, 0).at(79 * unit_interval + short_line.sample_offset(0));
    check(std::abs(level / (resistance * parameters.main_current[0]) - 1) < 2e-3,
          "settled one at code 0 is " + std::to_string(level * 1e3) + " mV");

    raistep::StriplinePair line;
    line.length = 0.01;
    Model model(parameters, line);
    resistance = dc_transimpedance(parameters, line.length);
    for (int code : {0, 12}) {
        const double offset = model.sample_offset(code);
        const auto wave = model.waveform(bits, code);
        const double main = parameters.main_current[code];
        const double post = parameters.post_current[code];
        const double first = wave.at(40 * unit_interval + offset);
        const double settled = wave.at(79 * unit_interval + offset);
        const double low = wave.at(119 * unit_interval + offset);
        const std::string at = " at code " + std::to_string(code) + " is ";
        check(std::abs(settled / (resistance * (main - post)) - 1) < 0.02,
              "settled one" + at + std::to_string(settled * 1e3) + " mV");
        check(std::abs(low / (-resistance * (main - post)) - 1) < 0.02,
              "settled zero" + at + std::to_string(low * 1e3) + " mV");
        check(std::abs(first / (resistance * (main + post)) - 1) < 0.02,
              "first one" + at + std::to_string(first * 1e3) + " mV, not " +
                  std::to_string(resistance * (main + post) * 1e3));
    }
}

// A negated post tap adds ISI instead of cancelling it.
void test_post_sign() {
    const auto bits = raistep::prbs7(400);
    const double right = Model(nominal(), 14).eye(bits, 10, 32).eye.height;
    const auto negated = raistep::read_parameters(cases + "/model_post_negated.params");
    const double swapped = Model(negated, 14).eye(bits, 10, 32).eye.height;
    check(right > 0.08, "nominal eye at code 10 is only " + std::to_string(right * 1e3) + " mV");
    check(swapped < 0.8 * right, "negated post leaves " + std::to_string(swapped * 1e3) + " mV against " +
                                     std::to_string(right * 1e3) + " mV");
}

// The channel's pulse for a linear 40 ps (20-80 %) edge against the closed form of its spectrum
void test_pulse_peak() {
    Model model(nominal(), 14);
    const double unit_interval = model.parameters().unit_interval;
    double peak = 0;
    double peak_time = 0;
    for (double time = 0; time < model.response().window(); time += model.response().interval()) {
        const double pulse = model.response()(time) - model.response()(time - unit_interval);
        if (pulse > peak) {
            peak = pulse;
            peak_time = time;
        }
    }
    check(std::abs(peak - 20.904) < 0.02, "pulse peak is " + std::to_string(peak) + " V/A, not 20.904");
    check(std::abs(peak_time - 14351.6e-12) < 5e-12, "pulse peak at " + std::to_string(peak_time * 1e12) + " ps");
    check(std::abs(model.response().settled() - 42.996) < 0.01, "settled response is not 43.0 V/A");
}

double first_rise(const raistep::Waveform& wave) {
    for (std::size_t index = 0; index + 1 < wave.values.size(); ++index) {
        if (wave.values[index] < 0 && wave.values[index + 1] >= 0) {
            return wave.interval * (index - wave.values[index] / (wave.values[index + 1] - wave.values[index]));
        }
    }
    throw std::runtime_error("no rising crossing");
}

// Each edge of a driver with one delay set, against the same bits with every delay at 0
std::vector<double> edge_shifts(const DriverParameters& parameters, const std::vector<int>& bits,
                                std::vector<raistep::Edge>& plain_edges) {
    DriverParameters plain = parameters;
    plain.pad_delay_main_rise = plain.pad_delay_main_fall = 0;
    plain.pad_delay_post_rise = plain.pad_delay_post_fall = 0;
    raistep::Driver moved(parameters, 0, 1);
    raistep::Driver reference(plain, 0, 1);
    moved.settle(bits.front(), 10);
    reference.settle(bits.front(), 10);
    std::vector<raistep::Edge> moved_edges;
    plain_edges.clear();
    for (int bit : bits) {
        moved.send(bit, 10, moved_edges);
        reference.send(bit, 10, plain_edges);
    }
    check(moved_edges.size() == plain_edges.size(), "the delays changed the count of edges");
    std::vector<double> shifts;
    for (std::size_t index = 0; index < moved_edges.size(); ++index) {
        check(moved_edges[index].amplitude == plain_edges[index].amplitude, "the delays changed an amplitude");
        shifts.push_back(moved_edges[index].time - plain_edges[index].time);
    }
    return shifts;
}

// A main edge raises the output when its data rises. A post edge lowers it when its own data rises,
// which is the data of the bit before.
struct EdgeKind {
    raistep::Stream stream;
    bool rising;
};

EdgeKind kind_of(const raistep::Edge& edge, const std::vector<int>& bits, double main_step) {
    const bool main = std::abs(std::abs(edge.amplitude) - main_step) < 1e-12;
    if (main) {
        return {raistep::Stream::main, edge.amplitude > 0};
    }
    return {raistep::Stream::post, bits[static_cast<std::size_t>(edge.boundary) - 1] == 1};
}

// A known offset moves exactly the edges of its own stream and direction.
void test_edge_offsets() {
    const auto bits = raistep::prbs7(300);
    const DriverParameters parameters = nominal();
    const double main_step = 2 * parameters.main_current[10];
    check(std::abs(main_step - 2 * parameters.post_current[10]) > 1e-4, "main and post steps cannot be told apart");

    struct Case {
        const char* name;
        double main_rise, main_fall, post_rise, post_fall;
        double expected_main_rise, expected_main_fall, expected_post_rise, expected_post_fall;
    };
    const Case cases_to_run[] = {
        {"post rise alone", 0, 0, 30e-12, 0, 0, 0, 30e-12, 0},
        {"post fall alone", 0, 0, 0, -17e-12, 0, 0, 0, -17e-12},
        {"main rise against fall", 20e-12, -20e-12, 0, 0, 20e-12, -20e-12, 0, 0},
        {"main rise alone", 12e-12, 0, 0, 0, 6e-12, -6e-12, -6e-12, -6e-12},
        {"common delay", 150e-12, 150e-12, 150e-12, 154e-12, 0, 0, 0, 4e-12},
    };
    for (const Case& item : cases_to_run) {
        DriverParameters moved = parameters;
        moved.pad_delay_main_rise = item.main_rise;
        moved.pad_delay_main_fall = item.main_fall;
        moved.pad_delay_post_rise = item.post_rise;
        moved.pad_delay_post_fall = item.post_fall;
        std::vector<raistep::Edge> plain_edges;
        const auto shifts = edge_shifts(moved, bits, plain_edges);
        int counts[4] = {0, 0, 0, 0};
        for (std::size_t index = 0; index < shifts.size(); ++index) {
            const EdgeKind kind = kind_of(plain_edges[index], bits, main_step);
            const int slot = (kind.stream == raistep::Stream::main ? 0 : 2) + (kind.rising ? 0 : 1);
            const double expected[4] = {item.expected_main_rise, item.expected_main_fall, item.expected_post_rise,
                                        item.expected_post_fall};
            check(std::abs(shifts[index] - expected[slot]) < 1e-18,
                  std::string(item.name) + ": an edge of kind " + std::to_string(slot) + " moved " +
                      std::to_string(shifts[index] * 1e12) + " ps, not " + std::to_string(expected[slot] * 1e12));
            check(std::abs(moved.edge_offset(kind.stream, kind.rising) - expected[slot]) < 1e-18,
                  std::string(item.name) + ": edge_offset disagrees with the edge");
            ++counts[slot];
        }
        for (int count : counts) {
            check(count >= 30, std::string(item.name) + ": only " + std::to_string(count) + " edges of one kind");
        }
    }
}

// Pad delays reach the far end as edge offsets from the mean main delay.
void test_delays_reach_the_far_end() {
    const auto runs = runs_of(0, 40, 4);
    const double plain_rise = first_rise(Model(nominal(), 14).waveform(runs, 0));
    DriverParameters rising = nominal();
    rising.pad_delay_main_rise += 40e-12;
    const double moved = first_rise(Model(rising, 14).waveform(runs, 0)) - plain_rise;
    check(std::abs(moved - 20e-12) < 0.5e-12, "a 40 ps rising main delay moved the rise by " +
                                                  std::to_string(moved * 1e12) + " ps, not 20 ps");

    // opposite main offsets widen the crossings of a line without ISI by their difference
    const auto bits = raistep::prbs7(400);
    raistep::StriplinePair line;
    line.length = 0.01;
    const double clean_dj = Model(nominal(), line).eye(bits, 0, 32).eye.dj_ui;
    DriverParameters main = nominal();
    main.pad_delay_main_rise += 10e-12;
    main.pad_delay_main_fall -= 10e-12;
    const double main_dj = Model(main, line).eye(bits, 0, 32).eye.dj_ui;
    check(std::abs(main_dj - clean_dj - 0.04) < 0.002, "main delays 20 ps apart moved dj from " +
                                                           std::to_string(clean_dj) + " to " + std::to_string(main_dj));

    // on the 14 dB line, post offsets add to the spread at code 10
    const double plain = Model(nominal(), 14).eye(bits, 10, 32).eye.dj_ui;
    DriverParameters post = nominal();
    post.pad_delay_post_rise += 15e-12;
    post.pad_delay_post_fall -= 15e-12;
    const double post_dj = Model(post, 14).eye(bits, 10, 32).eye.dj_ui;
    check(post_dj > plain + 0.005, "post delays 30 ps apart left dj at " + std::to_string(post_dj));
}

// With no line the transimpedance is the lumped near and far load, the output capacitance of the two
// legs in series once.
void test_output_capacitance() {
    DriverParameters parameters = nominal();
    parameters.output_capacitance = 1e-12;
    parameters.far_pad = 0;
    raistep::StriplinePair line;
    line.length = 0;
    const double pi = 3.14159265358979323846;
    for (double frequency : {1e8, 1e9, 5e9}) {
        const raistep::Complex admittance(1 / (2 * parameters.load) + 1 / (2 * parameters.termination),
                                          2 * pi * frequency * parameters.output_capacitance / 2);
        const raistep::Complex expected = 1.0 / admittance;
        const raistep::Complex found = raistep::transimpedance(line, parameters, frequency);
        check(std::abs(found / expected - 1.0) < 1e-9, "lumped transimpedance at " + std::to_string(frequency) +
                                                         " Hz is off by " + std::to_string(std::abs(found / expected - 1.0)));
    }

    // the pole of R_dc and C / 2 sits where the magnitude falls by 3 dB
    const double resistance = parameters.dc_resistance();
    const double pole = 1 / (2 * pi * resistance * parameters.output_capacitance / 2);
    const double ratio = std::abs(raistep::transimpedance(line, parameters, pole)) / resistance;
    check(std::abs(ratio - 1 / std::sqrt(2.0)) < 1e-6, "the load pole is not at R C / 2: |Z| / R is " +
                                                          std::to_string(ratio));
    DriverParameters doubled = parameters;
    doubled.output_capacitance *= 2;
    const double doubled_ratio = std::abs(raistep::transimpedance(line, doubled, pole)) / resistance;
    check(doubled_ratio < 0.5, "twice the output capacitance leaves |Z| / R at " + std::to_string(doubled_ratio));
}

void test_noise() {
    Model model(nominal(), 14);
    const auto bits = raistep::prbs7(300);
    const auto quiet = model.eye(bits, 10, 32, 0, 0, 1).eye;
    const auto again = model.eye(bits, 10, 32, 0, 0, 7).eye;
    check(quiet.height == again.height && quiet.width_ui == again.width_ui, "noiseless eye depends on the seed");
    const auto noisy = model.eye(bits, 10, 32, 3e-3, 0, 1).eye;
    const auto other = model.eye(bits, 10, 32, 3e-3, 0, 2).eye;
    check(noisy.height < quiet.height - 1e-3, "3 mV of noise did not shrink the eye");
    check(noisy.height != other.height, "two noise seeds gave the same eye");
    const auto jittered = model.eye(bits, 10, 32, 0, 20e-12, 1).eye;
    check(jittered.width_ui < quiet.width_ui - 0.05, "20 ps of jitter did not narrow the eye");
}

// A sine at the bit rate with alternating bits, then trapezoids with crossings moved by +-d
void test_eye_measure() {
    const double unit_interval = 500e-12;
    const double pi = 3.14159265358979323846;
    raistep::Waveform sine;
    sine.interval = unit_interval / 64;
    std::vector<int> labels;
    for (int index = 0; index < 64 * 40; ++index) {
        sine.values.push_back(0.1 * std::sin(pi * index / 64.0));
    }
    for (int unit = 0; unit < 40; ++unit) {
        labels.push_back(unit % 2 == 0 ? 1 : 0);
    }
    auto eye = raistep::measure_eye(sine, unit_interval, 0, 38 * unit_interval, labels);
    check(std::abs(eye.height - 0.2) < 1e-6, "sine eye height is " + std::to_string(eye.height));
    check(std::abs(eye.phase - unit_interval / 2) < 1e-15, "sine eye is not sampled mid-bit");
    check(eye.width_ui > 0.999, "sine eye width is " + std::to_string(eye.width_ui));

    // every other crossing 25 ps late, 100 ps ramps, 0.1 V levels
    const double late = 25e-12;
    const double ramp = 100e-12;
    const auto bits = raistep::prbs7(120);
    struct Transition {
        double centre;
        double from;
        double to;
    };
    std::vector<Transition> transitions;
    for (std::size_t unit = 1; unit < bits.size(); ++unit) {
        if (bits[unit] != bits[unit - 1]) {
            const double shift = transitions.size() % 2 ? late : 0;
            transitions.push_back({unit * unit_interval + shift, bits[unit] ? -0.1 : 0.1, bits[unit] ? 0.1 : -0.1});
        }
    }
    raistep::Waveform nrz;
    nrz.interval = unit_interval / 256;
    for (std::size_t index = 0; index < 256 * bits.size(); ++index) {
        const double time = static_cast<double>(index) * nrz.interval;
        double value = bits[0] ? 0.1 : -0.1;
        for (const auto& transition : transitions) {
            if (time >= transition.centre + ramp / 2) {
                value = transition.to;
            } else {
                if (time > transition.centre - ramp / 2) {
                    value = transition.from + (transition.to - transition.from) * ((time - transition.centre) / ramp + 0.5);
                }
                break;
            }
        }
        nrz.values.push_back(value);
    }
    const std::vector<int> sent(bits.begin() + 4, bits.end());
    eye = raistep::measure_eye(nrz, unit_interval, 4 * unit_interval, 114 * unit_interval, sent);
    check(std::abs(eye.dj_ui - late / unit_interval) < 1e-3, "dj is " + std::to_string(eye.dj_ui) + " UI, not 0.05");
    check(std::abs(eye.width_ui - 0.95) < 1e-3, "width is " + std::to_string(eye.width_ui) + " UI, not 0.95");
    check(std::abs(eye.height - 0.2) < 1e-9, "height is " + std::to_string(eye.height) + " V, not 0.2");
}

void expect_refusal(const std::string& file, const std::string& words) {
    try {
        raistep::read_parameters(cases + "/" + file);
    } catch (const std::exception& error) {
        const std::string message = error.what();
        check(message.find(words) != std::string::npos, file + " gave '" + message + "' without '" + words + "'");
        return;
    }
    throw std::runtime_error(file + " was accepted");
}

void test_reader() {
    const auto parameters = nominal();
    check(parameters.corner == "tt" && parameters.main_current.size() == 13, "nominal file read wrongly");
    check(std::abs(parameters.main_current[12] - 2.5e-3) < 1e-12, "main_ma is not read in mA");
    check(std::abs(parameters.output_capacitance - 200e-15) < 1e-20, "output_ff is not read in fF");
    check(std::abs(parameters.pad_delay_post_fall - 151e-12) < 1e-20, "pad delays are not read in ps");
    check(std::abs(parameters.edge_offset(raistep::Stream::post, false) - 1e-12) < 1e-20,
          "edge offset is not the post fall delay less the mean main delay");
    check(std::abs(parameters.step_at(33.3333e-12) - 0.5) < 0.01, "step does not cross half way at 33 ps");
    expect_refusal("model_no_such_file.params", "cannot open");
    expect_refusal("model_missing_key.params", "missing key 'far_pad_ff'");
    expect_refusal("model_unknown_key.params", "unknown key 'output_pf'");
    expect_refusal("model_old_format.params", "key 'near_pad_ff' is from the old format");
    expect_refusal("model_repeated_key.params", "key 'load_ohms' repeats");
    expect_refusal("model_wrong_count.params", "key 'main_ma' needs 13 values");
    expect_refusal("model_garbled.params", "key 'termination_ohms' has a value that is not a finite number");
    expect_refusal("model_step_count.params", "key 'step' has 300 values");
    expect_refusal("model_step_off_grid.params", "must hold 0");
    const auto led = raistep::read_parameters(cases + "/model_step_lead.params");
    check(std::abs(led.step_lead - 3e-12) < 1e-20, "a step from -3 ps is not read as a 3 ps lead");
    check(std::abs(led.step_at(3e-12 + 33.3333e-12) - 0.5) < 0.01, "a led step does not cross half way at 33 ps");
}

// The same step with a lead of zeros ahead of it gives the same far end at the same times, and the
// link holds back three more bits for a lead of 2.25 UI (1152 fine samples exactly).
void test_step_lead() {
    const DriverParameters plain = nominal();
    DriverParameters led = plain;
    const std::size_t lead_points = 1125;
    led.step.insert(led.step.begin(), lead_points, 0.0);
    led.step_lead = static_cast<double>(lead_points) * led.step_interval;
    Model plain_model(plain, 14);
    Model led_model(led, 14);
    const auto bits = raistep::prbs7(400);

    // edge response and edge times
    const auto& plain_samples = plain_model.response().samples();
    const auto& led_samples = led_model.response().samples();
    const auto shift = static_cast<std::size_t>(std::lround(led.step_lead / led_model.response().interval()));
    const std::size_t common = std::min(plain_samples.size(), led_samples.size() - shift);
    double largest = 0;
    for (std::size_t index = 0; index < common; ++index) {
        largest = std::max(largest, std::abs(led_samples[index + shift] - plain_samples[index]));
    }
    check(largest < 1e-6 * plain_model.response().settled(),
          "the led edge response differs by " + std::to_string(largest) + " V/A");
    raistep::Driver plain_driver(plain, 0, 1);
    raistep::Driver led_driver(led, 0, 1);
    std::vector<raistep::Edge> plain_edges;
    std::vector<raistep::Edge> led_edges;
    plain_driver.settle(bits.front(), 10);
    led_driver.settle(bits.front(), 10);
    for (int bit : bits) {
        plain_driver.send(bit, 10, plain_edges);
        led_driver.send(bit, 10, led_edges);
    }
    check(led_edges.size() == plain_edges.size(), "the lead changed the count of edges");
    double largest_edge = 0;
    for (std::size_t index = 0; index < plain_edges.size(); ++index) {
        check(std::abs(led_edges[index].time + led.step_lead - plain_edges[index].time) < 1e-18,
              "edge " + std::to_string(index) + " does not start the step's lead earlier");
        largest_edge = std::max(largest_edge, std::abs(plain_edges[index].amplitude));
    }

    // far end, where an edge's window may end a few fine samples apart, each within 1e-3 of settled
    const double tolerance = 2e-3 * plain_model.response().settled() * largest_edge;
    const auto plain_wave = plain_model.waveform(bits, 10);
    const auto led_wave = led_model.waveform(bits, 10);
    double moved = 0;
    for (std::size_t index = 0; index < plain_wave.values.size(); ++index) {
        moved = std::max(moved, std::abs(plain_wave.values[index] - led_wave.values[index]));
    }
    check(moved < tolerance, "the lead moved the far end by " + std::to_string(moved * 1e3) + " mV");
    check(std::abs(led_model.cursor() - plain_model.cursor()) < 1e-15, "the lead moved the cursor");
    const auto plain_eye = plain_model.eye(bits, 10, 32);
    const auto led_eye = led_model.eye(bits, 10, 32);
    check(std::abs(led_eye.eye.height - plain_eye.eye.height) < tolerance && led_eye.eye.phase == plain_eye.eye.phase,
          "the lead changed the eye");

    // long run in pieces
    const auto long_bits = raistep::prbs7(2000);
    const auto plain_run = raistep::long_run(plain_model, long_bits, 7, 32, 0, 0, 1, 97);
    const auto led_run = raistep::long_run(led_model, long_bits, 7, 32, 0, 0, 1, 97);
    check(std::abs(led_run.eye.height - plain_run.eye.height) < tolerance, "the lead changed the long run's eye");

    // link, three bits later
    raistep::Link plain_link(plain_model, 0, 0, 1);
    raistep::Link led_link(led_model, 0, 0, 1);
    check(led_link.lag() == plain_link.lag() + 3, "the link holds back " + std::to_string(led_link.lag()) +
                                                      " bits against " + std::to_string(plain_link.lag()));
    plain_link.set_code(10);
    led_link.set_code(10);
    std::vector<int> plain_bits;
    std::vector<int> led_bits;
    for (int byte = 0; byte < 60; ++byte) {
        int value = 0;
        for (int bit = 0; bit < 8; ++bit) {
            value |= long_bits[8 * byte + bit] << bit;
        }
        const int plain_slicers = plain_link.send_byte(value);
        const int led_slicers = led_link.send_byte(value);
        for (int bit = 0; bit < 8; ++bit) {
            plain_bits.push_back((plain_slicers >> bit) & 0x101);
            led_bits.push_back((led_slicers >> bit) & 0x101);
        }
    }
    for (std::size_t index = 0; index + 3 < plain_bits.size(); ++index) {
        check(led_bits[index + 3] == plain_bits[index], "the led link's bit " + std::to_string(index + 3) +
                                                            " is not the plain link's bit three before it");
    }
}

// Received bits follow the sent PRBS7 after a fixed lag and match model_clean.
void test_dpi() {
    const std::string path = cases + "/model_nominal.params";
    const int handle = model_open(path.c_str(), 14.0, 0, 0, 1);
    check(handle >= 0, "model_open failed");
    check(model_set_code(handle, 10) == 0, "model_set_code refused code 10");
    check(model_set_code(handle, 13) == -1 && model_set_code(handle + 99, 1) == -1, "a bad code or handle was accepted");
    check(model_send_byte(handle + 99, 0) == -1, "a bad handle was accepted");

    const auto sent = raistep::prbs7(8 * 300);
    std::vector<int> high;
    std::vector<int> low;
    for (int byte = 0; byte < 300; ++byte) {
        int value = 0;
        for (int bit = 0; bit < 8; ++bit) {
            value |= sent[8 * byte + bit] << bit;
        }
        const int slicers = model_send_byte(handle, value);
        check(slicers >= 0, "model_send_byte failed");
        for (int bit = 0; bit < 8; ++bit) {
            high.push_back((slicers >> bit) & 1);
            low.push_back((slicers >> (8 + bit)) & 1);
        }
    }
    Model model(nominal(), 14);
    const int lag = model.lag_bits();
    check(lag == 29, "lag is " + std::to_string(lag) + " bits, not 29");
    for (int index = 0; index < lag; ++index) {
        check(high[index] == 0 && low[index] == 0, "idle bits before the line fills are not zeros");
    }
    for (std::size_t index = lag; index < sent.size(); ++index) {
        check(high[index] == sent[index - lag] && low[index] == sent[index - lag],
              "received bit " + std::to_string(index) + " differs from the sent one");
    }
    check(model_clean(handle, 10, 400) == 1, "code 10 is not clean");
    check(model_clean(handle, 0, 400) == 0, "code 0 is clean");
    // Code 3 leaves about 48 mV on the nominal line, and only a sweep that starts from a
    // settled line rather than a running PRBS7 finds it unclean.
    check(model_clean(handle, 3, 1016) == 1, "code 3 is not clean");
    check(model_clean(handle, 14, 400) == -1, "model_clean accepted code 14");
    for (int pattern : {0, 1, 2}) {
        check(model_clean_pattern(handle, 10, 1016, pattern) == 1, "code 10 is not clean on pattern " +
              std::to_string(pattern));
        check(model_clean_pattern(handle, 0, 1016, pattern) == 0, "code 0 is clean on pattern " +
              std::to_string(pattern));
    }
    check(model_clean_pattern(handle, 10, 400, 3) == -1, "model_clean_pattern accepted pattern 3");
    check(model_clean_pattern(handle, 13, 400, 1) == -1, "model_clean_pattern accepted code 13");

    // throughput over 10^5 bytes
    const auto start = std::chrono::steady_clock::now();
    for (int byte = 0; byte < 100000; ++byte) {
        model_send_byte(handle, byte & 0xFF);
    }
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::printf("(%.2f us a byte) ", seconds * 1e6 / 100000);
    model_close(handle);
    check(model_send_byte(handle, 0) == -1, "a closed handle still answers");
    check(model_open((cases + "/model_garbled.params").c_str(), 14, 0, 0, 1) == -1, "a garbled file opened");
}

// Code changes between bytes against a waveform built bit by bit with the same codes and jitter
void test_dpi_code_changes(double jitter_ps) {
    const std::string path = cases + "/model_nominal.params";
    const int handle = model_open(path.c_str(), 14.0, 0, jitter_ps, 1);
    check(handle >= 0, "model_open failed");
    const std::vector<int> schedule = {10, 0, 12, 4};
    const int bytes_per_code = 60;
    const auto sent = raistep::prbs7(8 * bytes_per_code * schedule.size());
    std::vector<int> received;
    for (std::size_t byte = 0; byte < sent.size() / 8; ++byte) {
        if (byte % bytes_per_code == 0) {
            check(model_set_code(handle, schedule[byte / bytes_per_code]) == 0, "model_set_code failed");
        }
        int value = 0;
        for (int bit = 0; bit < 8; ++bit) {
            value |= sent[8 * byte + bit] << bit;
        }
        const int slicers = model_send_byte(handle, value);
        check(slicers >= 0, "model_send_byte failed");
        for (int bit = 0; bit < 8; ++bit) {
            received.push_back(((slicers >> bit) & 1) + ((slicers >> (8 + bit)) & 1));
        }
    }
    model_close(handle);

    Model model(nominal(), 14);
    const double unit_interval = model.parameters().unit_interval;
    raistep::Driver driver(model.parameters(), jitter_ps * 1e-12, 1);
    driver.settle(0, 0);
    const double initial = model.response().settled() * driver.current();
    std::vector<raistep::Edge> edges;
    for (std::size_t bit = 0; bit < sent.size(); ++bit) {
        driver.send(sent[bit], schedule[bit / (8 * bytes_per_code)], edges);
    }
    const auto wave = raistep::superpose(model.response(), initial, edges, unit_interval / 64, sent.size() * 64);
    const int lag = model.lag_bits();
    int mismatches = 0;
    int errors = 0;
    for (std::size_t bit = lag; bit < sent.size(); ++bit) {
        const int code = schedule[bit / (8 * bytes_per_code)];
        const double value = wave.at(static_cast<double>(bit - lag) * unit_interval + model.sample_offset(code));
        const int expected = (value > raistep::slicer_threshold) + (value > -raistep::slicer_threshold);
        mismatches += expected != received[bit];
        errors += !raistep::slicer_agrees(value, sent[bit - lag]);
    }
    check(mismatches == 0, std::to_string(mismatches) + " received bits differ from the waveform");
    check(errors > 0, "code 0 gave no slicer errors, so the comparison proves little");
}

// The pieces must give the eye and slicer errors of the whole record, whatever their size.
void test_long_run_pieces() {
    Model model(nominal(), 14);
    const auto bits = raistep::prbs7(3000);
    for (int code : {0, 7}) {
        const auto whole = model.eye(bits, code, 32);
        for (long long piece_bits : {97LL, 1000000LL}) {
            const auto run = raistep::long_run(model, bits, code, 32, 0, 0, 1, piece_bits);
            const std::string label = "code " + std::to_string(code) + " in pieces of " + std::to_string(piece_bits);
            check(run.bit_count == whole.bit_count, label + ": " + std::to_string(run.bit_count) + " bits measured");
            check(std::abs(run.eye.height - whole.eye.height) < 1e-12,
                  label + ": height " + std::to_string(run.eye.height * 1e3) + " mV against " +
                      std::to_string(whole.eye.height * 1e3));
            check(std::abs(run.eye.width_ui - whole.eye.width_ui) < 1e-12, label + ": width differs");
            check(run.eye.phase == whole.eye.phase, label + ": best phase differs");
            check(run.phases[run.best_phase].errors == whole.errors,
                  label + ": " + std::to_string(run.phases[run.best_phase].errors) + " errors against " +
                      std::to_string(whole.errors));
        }
    }
    check(model.eye(bits, 0, 32).errors > 0, "code 0 has no errors, so the comparison proves little");
}

// Expected errors under noise alone, against Gaussian tails taken here from the whole waveform
void test_long_run_expected_errors() {
    Model model(nominal(), 14);
    const auto bits = raistep::prbs7(4000);
    const double sigma = 12e-3;
    const auto run = raistep::long_run(model, bits, 4, 32, sigma, 0, 3, 500);
    const auto wave = model.waveform(bits, 4);
    const double unit_interval = model.parameters().unit_interval;
    const double t_start = 32 * unit_interval + model.cursor() - unit_interval / 2 + run.eye.phase;
    double expected = 0;
    for (long long unit = 0; unit < run.bit_count; ++unit) {
        const double value = wave.at(t_start + static_cast<double>(unit) * unit_interval);
        const int bit = bits[static_cast<std::size_t>(32 + unit)];
        const double margin = bit ? value - 20e-3 : -20e-3 - value;
        expected += 0.5 * std::erfc(margin / (sigma * std::sqrt(2.0)));
    }
    const auto& best = run.phases[run.best_phase];
    check(expected > 20, "only " + std::to_string(expected) + " errors expected, too few to compare");
    check(std::abs(best.expected_errors / expected - 1) < 1e-9,
          "expected errors " + std::to_string(best.expected_errors) + ", not " + std::to_string(expected));
    const double spread = 5 * std::sqrt(expected) + 2;
    check(std::abs(static_cast<double>(best.errors) - expected) < spread,
          std::to_string(best.errors) + " errors counted where " + std::to_string(expected) + " are expected");
}

// Jitter alone, counted against expected at the phases just inside the noiseless eye, where every
// error comes from the jitter
void test_long_run_jitter() {
    Model model(nominal(), 14);
    const auto bits = raistep::prbs7(12000);
    const auto run = raistep::long_run(model, bits, 7, 32, 0, 8e-12, 5, 1000);
    const auto clean = raistep::long_run(model, bits, 7, 32, 0, 0, 5, 1000);
    double expected = 0;
    long long counted = 0;
    for (int phase = 0; phase < raistep::phases_per_ui; ++phase) {
        if (clean.phases[phase].errors == 0 && run.phases[phase].expected_errors > 0.5) {
            expected += run.phases[phase].expected_errors;
            counted += run.phases[phase].errors;
        }
    }
    check(expected > 100, "only " + std::to_string(expected) + " errors expected from 8 ps of jitter");
    check(std::abs(static_cast<double>(counted) - expected) < 0.1 * expected + 4 * std::sqrt(expected),
          std::to_string(counted) + " errors counted where " + std::to_string(expected) + " are expected");
    check(run.phases[run.best_phase].expected_errors < 1e-6, "8 ps of jitter closes the eye centre");
}

void test_long_run_refusals() {
    Model model(nominal(), 14);
    const auto bits = raistep::prbs7(400);
    auto refused = [&](const std::function<void()>& call, const std::string& words) {
        try {
            call();
        } catch (const std::exception& error) {
            const std::string message = error.what();
            check(message.find(words) != std::string::npos, "refusal '" + message + "' lacks '" + words + "'");
            return;
        }
        throw std::runtime_error("accepted a run that must fail with '" + words + "'");
    };
    refused([&] { raistep::long_run(model, bits, 7, 32, 0, 0, 1, 1); }, "at least two bits");
    refused([&] { raistep::long_run(model, bits, 7, 32, -1e-3, 0, 1, 100); }, "must not be negative");
    refused([&] { raistep::long_run(model, raistep::prbs7(40), 7, 32, 0, 0, 1, 100); }, "fewer than two");
    refused([&] { raistep::long_run(model, raistep::prbs7(2000), 7, 32, 0, 1e-9, 1, 16); },
            "moved back into a finished piece");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: test_model CASES_FOLDER\n");
        return 2;
    }
    cases = argv[1];
    std::printf("model tests\n");
    run("PRBS7 sequence", test_prbs7);
    run("PRBS15 and PRBS31 against their recurrences", test_patterns);
    run("line for 14 dB", test_line);
    run("parameter reader and refusals", test_reader);
    run("eye measure on known waveforms", test_eye_measure);
    run("driver levels on a short line", test_driver_levels);
    run("pulse at 14 dB against its closed form", test_pulse_peak);
    run("negated post tap changes the eye", test_post_sign);
    run("edge offsets by stream and direction", test_edge_offsets);
    run("pad delays reach the far end", test_delays_reach_the_far_end);
    run("step lead keeps the far end in time", test_step_lead);
    run("output capacitance in the transimpedance", test_output_capacitance);
    run("noise and jitter seeds", test_noise);
    run("DPI link against PRBS7", test_dpi);
    run("DPI code changes against the waveform", [] { test_dpi_code_changes(0); });
    run("DPI code changes with 5 ps of jitter", [] { test_dpi_code_changes(5); });
    run("long run in pieces against the whole record", test_long_run_pieces);
    run("long run expected errors under noise", test_long_run_expected_errors);
    run("long run expected errors under jitter", test_long_run_jitter);
    run("long run refusals", test_long_run_refusals);
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
