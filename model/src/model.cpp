// Driver, line and receiver of one parameter set

#include "raistep_model.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace raistep {

namespace {

constexpr int phase_search_skip = 32;
constexpr int phase_search_periods = 2;
constexpr int prbs7_period = 127;

}  // namespace

// The cursor is the peak of the far-end pulse of one UI of main current, or the middle of its top
// where a short line leaves it flat. Every bit's eye window is the UI centred on it, whatever the code.
Model::Model(DriverParameters parameters, double loss_db) : Model(std::move(parameters), line_for_loss(loss_db)) {}

Model::Model(DriverParameters parameters, const StriplinePair& line)
    : parameters_(std::move(parameters)), line_(line), response_(line_, parameters_) {
    const double unit_interval = parameters_.unit_interval;
    const double fine = response_.interval();
    const auto count = static_cast<std::size_t>(response_.window() / fine);
    std::vector<double> pulse(count);
    std::size_t peak = 0;
    for (std::size_t index = 0; index < count; ++index) {
        const double time = static_cast<double>(index) * fine;
        pulse[index] = response_(time) - response_(time - unit_interval);
        if (pulse[index] > pulse[peak]) {
            peak = index;
        }
    }
    std::size_t first = peak;
    std::size_t last = peak;
    const double top = pulse[peak] * (1 - 1e-6);
    while (first > 0 && pulse[first - 1] >= top) {
        --first;
    }
    while (last + 1 < count && pulse[last + 1] >= top) {
        ++last;
    }
    // an edge's time is its step's start, so the cursor counts from the step's crossing
    cursor_ = static_cast<double>(first + last) / 2 * fine - parameters_.step_lead;
}

// Whole bits from a sent bit to its received sample, the same at every code because every
// sampling phase lies in the UI centred on the cursor.
int Model::lag_bits() const {
    const double unit_interval = parameters_.unit_interval;
    return static_cast<int>(std::ceil((cursor_ + unit_interval / 2) / unit_interval - 1e-9)) - 1;
}

// far-end waveform from a settled run of the first bit, sampled over the sent bits
Waveform Model::waveform(const std::vector<int>& bits, int code, double jitter_sigma, std::uint64_t seed,
                         int samples_per_ui) const {
    if (bits.empty()) {
        throw std::runtime_error("no bits to send");
    }
    if (samples_per_ui < 1) {
        throw std::runtime_error("a waveform needs at least one sample a UI");
    }
    Driver driver(parameters_, jitter_sigma, seed);
    driver.settle(bits.front(), code);
    const double initial = response_.settled() * driver.current();
    std::vector<Edge> edges;
    for (int bit : bits) {
        driver.send(bit, code, edges);
    }
    return superpose(response_, initial, edges, parameters_.unit_interval / samples_per_ui,
                     bits.size() * static_cast<std::size_t>(samples_per_ui));
}

// eye over the bits from `skip` on whose UI lies wholly inside the waveform
EyeRun Model::eye(const std::vector<int>& bits, int code, int skip, double noise_sigma, double jitter_sigma,
                  std::uint64_t seed) const {
    if (skip < 0) {
        throw std::runtime_error("the count of skipped bits must not be negative");
    }
    const double unit_interval = parameters_.unit_interval;
    EyeRun run;
    run.wave = waveform(bits, code, jitter_sigma, seed);
    run.first_bit = skip;
    const double t_start = skip * unit_interval + cursor_ - unit_interval / 2;
    run.bit_count = static_cast<int>(std::floor((run.wave.end() - t_start) / unit_interval + 1e-9));
    run.bit_count = std::min(run.bit_count, static_cast<int>(bits.size()) - skip);
    if (t_start < 0 || run.bit_count < 2) {
        throw std::runtime_error(std::to_string(bits.size()) + " bits leave fewer than two complete bits at the far end" +
                                 " after skipping " + std::to_string(skip) + " (the line holds " +
                                 std::to_string(lag_bits()) + ")");
    }
    const std::vector<int> labels(bits.begin() + skip, bits.begin() + skip + run.bit_count);
    Gaussian noise(seed, 2);
    run.eye = measure_eye(run.wave, unit_interval, t_start, t_start + run.bit_count * unit_interval, labels,
                          phases_per_ui, &noise, noise_sigma);
    for (int index = 0; index < run.bit_count; ++index) {
        run.errors += slicer_agrees(run.eye.best_samples[index], labels[index]) ? 0 : 1;
    }
    return run;
}

// time from the start of a sent bit to its sample, at the noiseless best phase of this code
double Model::sample_offset(int code) {
    const auto found = offsets_.find(code);
    if (found != offsets_.end()) {
        return found->second;
    }
    const auto bits = prbs7(phase_search_skip + phase_search_periods * prbs7_period + lag_bits() + 2);
    const EyeRun run = eye(bits, code, phase_search_skip);
    const double offset = cursor_ - parameters_.unit_interval / 2 + run.eye.phase;
    offsets_[code] = offset;
    return offset;
}

// noiseless slicers against bit_count bits of a pattern, sampled at the phase found on PRBS7
// The waveform starts from a settled run of the first bit, a run that no pattern sends for long, so
// 127 bits (one PRBS7 period) go out before the bits that are checked.
bool Model::clean(int code, int bit_count, const Pattern& pattern) {
    if (bit_count < 1) {
        throw std::runtime_error("the bit count must be at least 1");
    }
    const double offset = sample_offset(code);
    const auto bits = prbs(pattern, static_cast<std::size_t>(prbs7_period + bit_count) + lag_bits() + 2);
    const Waveform wave = waveform(bits, code);
    for (int index = prbs7_period; index < prbs7_period + bit_count; ++index) {
        if (!slicer_agrees(wave.at(index * parameters_.unit_interval + offset), bits[index])) {
            return false;
        }
    }
    return true;
}

// The link starts from a settled run of zeros at code 0. Received bit m is sampled at m T + phase,
// so an edge at boundary n plus offset d adds e((m - n) T + phase - d). Each edge adds its settled
// value to one level at once, and the difference from it to a ring of the bits still to be sampled,
// from bit n - lag (sampled just after n is sent) to the end of its window. The step's lead starts
// an edge up to that much ahead of its boundary, so the link holds back as many more bits.
Link::Link(Model& model, double noise_sigma, double jitter_sigma, std::uint64_t seed)
    : model_(model), driver_(model.parameters(), jitter_sigma, seed), noise_(seed, 2), noise_sigma_(noise_sigma),
      lag_(model.lag_bits() + static_cast<long long>(std::ceil(model.parameters().step_lead /
                                                                model.parameters().unit_interval - 1e-9))) {
    const double unit_interval = model.parameters().unit_interval;
    reach_ = static_cast<long long>(std::ceil(model.response().window() / unit_interval)) + 2;
    std::size_t size = 1;
    while (size < static_cast<std::size_t>(lag_ + reach_ + 2)) {
        size *= 2;
    }
    pending_.assign(size, 0.0);
    driver_.settle(0, 0);
    idle_ = model.response().settled() * driver_.current();
    settled_ = idle_;
    phase_ = model.sample_offset(0);
}

// A new phase changes every pending sample, so the ring is rebuilt from the edges still in reach.
void Link::set_phase(double phase) {
    phase_ = phase;
    std::fill(pending_.begin(), pending_.end(), 0.0);
    for (const Edge& edge : recent_) {
        add(edge, driver_.bits_sent() - lag_);
    }
}

// The edge response is linear between its fine samples, and a UI is a whole number of them, so the
// response at whole bits from any shift is an exact blend of two tables taken at whole fine samples.
const std::vector<double>& Link::lattice(long long position) {
    auto found = lattices_.find(position);
    if (found != lattices_.end()) {
        return found->second;
    }
    if (lattices_.size() > 4096) {
        lattices_.clear();
    }
    const auto& response = model_.response();
    const auto& samples = response.samples();
    std::vector<double> values(static_cast<std::size_t>(lag_ + reach_ + 1));
    for (std::size_t index = 0; index < values.size(); ++index) {
        const long long sample = (static_cast<long long>(index) - lag_) * fine_steps_per_ui + position;
        double value = response.settled();
        if (sample <= 0) {
            value = 0;
        } else if (sample < static_cast<long long>(samples.size())) {
            value = samples[static_cast<std::size_t>(sample)];
        }
        values[index] = value - response.settled();
    }
    return lattices_.emplace(position, std::move(values)).first->second;
}

// from bit `next` on, in at most two contiguous runs of the ring
void Link::add(const Edge& edge, long long next) {
    const double position = (phase_ - edge.offset) / model_.response().interval();
    const double whole = std::floor(position);
    const double fraction = position - whole;
    const auto& lower = lattice(static_cast<long long>(whole));
    const auto& upper = lattice(static_cast<long long>(whole) + 1);
    const long long first = edge.boundary - lag_;
    std::size_t index = static_cast<std::size_t>(std::max(0LL, next - first));
    while (index < lower.size()) {
        const std::size_t slot = static_cast<std::size_t>(first + static_cast<long long>(index)) & (pending_.size() - 1);
        const std::size_t count = std::min(lower.size() - index, pending_.size() - slot);
        double* target = pending_.data() + slot;
        const double* low = lower.data() + index;
        const double* high = upper.data() + index;
        for (std::size_t step = 0; step < count; ++step) {
            target[step] += edge.amplitude * (low[step] + fraction * (high[step] - low[step]));
        }
        index += count;
    }
}

int Link::send_byte(int byte_value) {
    if (byte_value < 0 || byte_value > 0xFF) {
        throw std::runtime_error("a byte must be from 0 to 255, not " + std::to_string(byte_value));
    }
    const double phase = model_.sample_offset(code_);
    if (phase != phase_) {
        set_phase(phase);
    }

    int high = 0;
    int low = 0;
    const std::size_t mask = pending_.size() - 1;
    for (int index = 0; index < 8; ++index) {
        fresh_.clear();
        driver_.send((byte_value >> index) & 1, code_, fresh_);
        for (const Edge& edge : fresh_) {
            settled_ += edge.amplitude * model_.response().settled();
            add(edge, edge.boundary - lag_);
            recent_.push_back(edge);
        }
        const long long received = driver_.bits_sent() - 1 - lag_;
        while (!recent_.empty() && recent_.front().boundary < received - reach_) {
            recent_.pop_front();
        }

        // sample the bit that arrives now, or the idle level before the line fills
        double value = idle_;
        if (received >= 0) {
            value = settled_ + pending_[static_cast<std::size_t>(received) & mask];
        }
        pending_[static_cast<std::size_t>(received) & mask] = 0;
        if (noise_sigma_ > 0) {
            value += noise_sigma_ * noise_();
        }
        high |= (value > slicer_threshold ? 1 : 0) << index;
        low |= (value > -slicer_threshold ? 1 : 0) << index;
    }
    return high | (low << 8);
}

}  // namespace raistep
