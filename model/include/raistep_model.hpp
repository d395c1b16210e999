// Raistep driver and channel model

#pragma once

#include <complex>
#include <cstdint>
#include <deque>
#include <map>
#include <string>
#include <vector>

namespace raistep {

using Complex = std::complex<double>;

constexpr int top_code = 12;
constexpr int phases_per_ui = 64;
constexpr int fine_steps_per_ui = 512;
constexpr double slicer_threshold = 20e-3;
constexpr double reference_frequency = 1e9;
constexpr double differential_reference = 100.0;

enum class Stream { main, post };

// Driver parameters of one corner, in SI units
struct DriverParameters {
    std::string source;
    std::string corner;
    double vdd = 0;
    double temperature = 0;
    double unit_interval = 0;
    double load = 0;
    double termination = 0;
    double output_capacitance = 0;
    double far_pad = 0;
    std::vector<double> main_current;
    std::vector<double> post_current;
    double step_interval = 0;
    std::vector<double> step;
    // the step's first sample lies this long before its zero crossing
    double step_lead = 0;
    // differential crossing delays from the resync clock, a stream's rise being its own data rising
    double pad_delay_main_rise = 0;
    double pad_delay_main_fall = 0;
    double pad_delay_post_rise = 0;
    double pad_delay_post_fall = 0;
    double resync_delay_main_rise = 0;
    double resync_delay_main_fall = 0;
    double resync_delay_post_rise = 0;
    double resync_delay_post_fall = 0;

    double edge_offset(Stream stream, bool rising) const;
    double step_at(double time) const;
    double step_length() const { return step_interval * static_cast<double>(step.size() - 1); }
    double dc_resistance() const;
};

DriverParameters read_parameters(const std::string& path);

// Coupled RLGC stripline pair with Djordjevic-Sarkar dielectric and skin-effect conductors
struct StriplinePair {
    double length = 1.0;
    double dc_resistance = 7.8;
    double skin_frequency = 50e6;
    double self_inductance = 367e-9;
    double mutual_inductance = 33e-9;
    double self_capacitance = 122e-12;
    double mutual_capacitance = 11e-12;
    double permittivity_ref = 4.0;
    double loss_tangent_ref = 0.02;
    double dielectric_low = 1e3;
    double dielectric_high = 1e12;

    struct Mode {
        Complex gamma;
        Complex impedance;
    };

    // chain matrix of (v_d, i_d), each term scaled by exp(gamma l) so long lines do not overflow
    struct Chain {
        Complex a, b, c, d;
        Complex factor;
    };

    Complex permittivity(double frequency) const;
    Complex conductor_impedance(double frequency) const;
    Mode mode(double frequency, bool differential) const;
    Chain differential_chain(double frequency) const;
    Complex sdd21(double frequency, double reference = differential_reference) const;
    double loss_db(double frequency = reference_frequency) const;
    double delay(double frequency = reference_frequency) const;

private:
    Complex dielectric_shape(double frequency) const;
};

StriplinePair line_for_loss(double loss_db);

Complex transimpedance(const StriplinePair& line, const DriverParameters& parameters, double frequency);

// Far-end volts per ampere of one differential current edge shaped like the driver's step
class EdgeResponse {
public:
    EdgeResponse(const StriplinePair& line, const DriverParameters& parameters);

    double operator()(double time) const;
    double interval() const { return interval_; }
    double window() const { return interval_ * static_cast<double>(samples_.size() - 1); }
    double settled() const { return settled_; }
    const std::vector<double>& samples() const { return samples_; }

private:
    double interval_ = 0;
    double settled_ = 0;
    std::vector<double> samples_;
};

// Seeded Gaussian source, the same on every platform
class Gaussian {
public:
    Gaussian(std::uint64_t seed, std::uint64_t stream);
    double operator()();

private:
    std::uint64_t next();
    std::uint64_t state_;
    bool has_spare_ = false;
    double spare_ = 0;
};

struct Edge {
    long long boundary;
    double offset;
    double time;
    double amplitude;
};

// Main and post tap currents, one edge per change of each stream
class Driver {
public:
    Driver(const DriverParameters& parameters, double jitter_sigma, std::uint64_t seed);

    void settle(int bit, int code);
    void send(int bit, int code, std::vector<Edge>& edges);
    double current() const;
    long long bits_sent() const { return next_; }

private:
    void add_edge(double amplitude, Stream stream, int direction, std::vector<Edge>& edges);

    const DriverParameters& parameters_;
    double jitter_sigma_;
    Gaussian jitter_;
    int last_ = -1;
    int before_last_ = -1;
    int code_ = 0;
    long long next_ = 0;
};

struct Waveform {
    double start = 0;
    double interval = 0;
    std::vector<double> values;

    double at(double time) const;
    double end() const { return start + interval * static_cast<double>(values.size() - 1); }
};

// samples first to first + count - 1 of a waveform that starts at 0
Waveform superpose(const EdgeResponse& response, double initial, const std::vector<Edge>& edges,
                   double interval, std::size_t count, std::size_t first = 0);

// Variance of the waveform per square second of independent jitter on every edge, to first order
Waveform jitter_variance(const EdgeResponse& response, const std::vector<Edge>& edges, double interval,
                         std::size_t count, std::size_t first = 0);

struct Eye {
    double height = 0;
    double phase = 0;
    double spread = 0;
    double width_ui = 0;
    double dj_ui = 0;
    std::vector<double> best_samples;
};

// Eye over whole UIs from t_start, labels[k] the sent bit of UI k; noise (if given) is added to each sample
Eye measure_eye(const Waveform& wave, double unit_interval, double t_start, double t_stop,
                const std::vector<int>& labels, int phases = phases_per_ui, Gaussian* noise = nullptr,
                double noise_sigma = 0);

int best_phase(const std::vector<double>& heights, double scale);
double crossing_spread(std::vector<double> folded, double unit_interval);
bool slicer_agrees(double sample, int bit);
double slicer_error_probability(double sample, int bit, double sigma);

// x^order + x^tap + 1, the new bit b(order-1) xor b(tap-1) shifted into b0 and sent
struct Pattern {
    const char* name;
    int order;
    int tap;
    int number;  // value of the logic's pattern register

    std::uint32_t all_ones() const { return (std::uint32_t{1} << order) - 1; }
};

constexpr Pattern prbs7_pattern{"prbs7", 7, 6, 0};
constexpr Pattern prbs15_pattern{"prbs15", 15, 14, 1};
constexpr Pattern prbs31_pattern{"prbs31", 31, 28, 2};
constexpr Pattern patterns[] = {prbs7_pattern, prbs15_pattern, prbs31_pattern};

const Pattern& pattern_named(const std::string& name);
const Pattern& pattern_numbered(int number);
std::vector<int> prbs(const Pattern& pattern, std::size_t count, std::uint32_t seed = 0);
std::vector<int> prbs7(std::size_t count, int seed = 0x7F);

struct EyeRun {
    Waveform wave;
    Eye eye;
    int first_bit = 0;
    int bit_count = 0;
    int errors = 0;
};

// Driver, line and edge response of one parameter set and loss
class Model {
public:
    Model(DriverParameters parameters, double loss_db);
    Model(DriverParameters parameters, const StriplinePair& line);

    const DriverParameters& parameters() const { return parameters_; }
    const StriplinePair& line() const { return line_; }
    const EdgeResponse& response() const { return response_; }
    double cursor() const { return cursor_; }
    int lag_bits() const;

    Waveform waveform(const std::vector<int>& bits, int code, double jitter_sigma = 0, std::uint64_t seed = 1,
                      int samples_per_ui = phases_per_ui) const;
    EyeRun eye(const std::vector<int>& bits, int code, int skip, double noise_sigma = 0,
               double jitter_sigma = 0, std::uint64_t seed = 1) const;
    double sample_offset(int code);
    bool clean(int code, int bit_count, const Pattern& pattern = prbs7_pattern);

private:
    DriverParameters parameters_;
    StriplinePair line_;
    EdgeResponse response_;
    double cursor_ = 0;
    std::map<int, double> offsets_;
};

struct PhaseCount {
    double lowest_one = 0;
    double highest_zero = 0;
    long long errors = 0;
    double expected_errors = 0;
};

struct LongRun {
    Eye eye;
    int best_phase = 0;
    long long first_bit = 0;
    long long bit_count = 0;
    std::vector<PhaseCount> phases;
};

// Eye and slicer errors at every phase of a long run, built a piece at a time
LongRun long_run(const Model& model, const std::vector<int>& bits, int code, int skip, double noise_sigma,
                 double jitter_sigma, std::uint64_t seed, long long piece_bits);

// Bit-by-bit link for the logic testbench
class Link {
public:
    Link(Model& model, double noise_sigma, double jitter_sigma, std::uint64_t seed);

    void set_code(int code) { code_ = code; }
    int code() const { return code_; }
    long long lag() const { return lag_; }
    int send_byte(int byte_value);

private:
    void set_phase(double phase);
    const std::vector<double>& lattice(long long position);
    void add(const Edge& edge, long long next);

    Model& model_;
    Driver driver_;
    Gaussian noise_;
    double noise_sigma_;
    int code_ = 0;
    long long lag_;
    long long reach_;
    double idle_;
    double settled_;
    double phase_;
    std::map<long long, std::vector<double>> lattices_;
    std::vector<double> pending_;
    std::deque<Edge> recent_;
    std::vector<Edge> fresh_;
};

}  // namespace raistep

extern "C" {
int model_open(const char* params, double loss_db, double noise_mv, double rj_ps, int seed);
int model_set_code(int handle, int code);
int model_send_byte(int handle, int byte_value);
int model_clean(int handle, int code, int bits);
int model_clean_pattern(int handle, int code, int bits, int pattern);
void model_close(int handle);
}
