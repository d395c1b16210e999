// Far-end response of the driver through the line

#include "raistep_model.hpp"

#include <fftw3.h>

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace raistep {

namespace {

constexpr double shortest_tail_ui = 60;
constexpr double longest_tail_ui = 400;
constexpr double settling_tolerance = 1e-3;

}  // namespace

// The edge is solved once on a fine grid from the step's increments, whose filtered sum is the
// response to the step itself. The FFT record is twice the longest window, so the part of the
// tail that wraps around lands well below the settling tolerance.
EdgeResponse::EdgeResponse(const StriplinePair& line, const DriverParameters& parameters) {
    const double unit_interval = parameters.unit_interval;
    interval_ = unit_interval / fine_steps_per_ui;
    const double flight = line.delay() + parameters.step_length();
    const double shortest = flight + shortest_tail_ui * unit_interval;
    const double longest = flight + longest_tail_ui * unit_interval;

    std::size_t count = 1024;
    while (static_cast<double>(count) * interval_ < 2 * longest) {
        count *= 2;
    }

    // take the increments of the step on the fine grid
    std::vector<double> signal(count, 0.0);
    const auto step_samples = static_cast<std::size_t>(std::ceil(parameters.step_length() / interval_)) + 1;
    double previous = 0;
    for (std::size_t index = 0; index < step_samples; ++index) {
        const double value = parameters.step_at(static_cast<double>(index) * interval_);
        signal[index] = value - previous;
        previous = value;
    }

    // filter by the transimpedance
    std::vector<Complex> spectrum(count / 2 + 1);
    auto* bins = reinterpret_cast<fftw_complex*>(spectrum.data());
    const int size = static_cast<int>(count);
    fftw_plan forward = fftw_plan_dft_r2c_1d(size, signal.data(), bins, FFTW_ESTIMATE);
    fftw_plan backward = fftw_plan_dft_c2r_1d(size, bins, signal.data(), FFTW_ESTIMATE);
    if (forward == nullptr || backward == nullptr) {
        throw std::runtime_error("FFTW could not plan a transform of " + std::to_string(count) + " points");
    }
    fftw_execute(forward);
    const double record = static_cast<double>(count) * interval_;
    for (std::size_t bin = 0; bin < spectrum.size(); ++bin) {
        spectrum[bin] *= transimpedance(line, parameters, static_cast<double>(bin) / record) / static_cast<double>(count);
    }
    fftw_execute(backward);
    fftw_destroy_plan(forward);
    fftw_destroy_plan(backward);

    // sum into the edge response
    double total = 0;
    for (double& value : signal) {
        total += value;
        value = total;
    }
    settled_ = total;

    // keep the window up to the last point outside the settling tolerance
    const auto first_end = static_cast<std::size_t>(std::ceil(shortest / interval_));
    const auto last_end = static_cast<std::size_t>(std::floor(longest / interval_));
    std::size_t end = first_end;
    for (std::size_t index = last_end; index > first_end; --index) {
        if (std::abs(signal[index] - settled_) > settling_tolerance * std::abs(settled_)) {
            end = index + 1;
            break;
        }
    }
    samples_.assign(signal.begin(), signal.begin() + static_cast<std::ptrdiff_t>(end) + 1);
}

double EdgeResponse::operator()(double time) const {
    if (time <= 0) {
        return 0;
    }
    const double position = time / interval_;
    const auto index = static_cast<std::size_t>(position);
    if (index + 1 >= samples_.size()) {
        return settled_;
    }
    const double fraction = position - static_cast<double>(index);
    return samples_[index] + fraction * (samples_[index + 1] - samples_[index]);
}

double Waveform::at(double time) const {
    if (time < start - 1e-6 * interval || time > end() + 1e-6 * interval) {
        throw std::runtime_error("sample time lies outside the waveform");
    }
    const double position = std::clamp((time - start) / interval, 0.0, static_cast<double>(values.size() - 1));
    const auto index = std::min(static_cast<std::size_t>(position), values.size() - 2);
    const double fraction = position - static_cast<double>(index);
    return values[index] + fraction * (values[index + 1] - values[index]);
}

// Each edge adds its response over the window and its settled value after it, the latter through a
// running sum so that the cost per edge stays the window length. Sample k lies at (first + k) interval,
// and an edge whose window ends before the first sample adds only its settled value.
Waveform superpose(const EdgeResponse& response, double initial, const std::vector<Edge>& edges, double interval,
                   std::size_t count, std::size_t first) {
    Waveform wave;
    wave.start = static_cast<double>(first) * interval;
    wave.interval = interval;
    wave.values.assign(count, initial);
    std::vector<double> settled(count + 1, 0.0);
    const auto& samples = response.samples();
    const double fine = response.interval();
    const double window = response.window();
    const double offset = static_cast<double>(first);
    const double end_of_piece = static_cast<double>(count);

    for (const Edge& edge : edges) {
        const double begin_at = std::max(0.0, std::ceil(edge.time / interval)) - offset;
        const double end_at = std::ceil((edge.time + window) / interval) - offset;
        const auto begin = static_cast<std::size_t>(std::clamp(begin_at, 0.0, end_of_piece));
        const auto end = static_cast<std::size_t>(std::clamp(end_at, 0.0, end_of_piece));
        for (std::size_t index = begin; index < end; ++index) {
            const double time = static_cast<double>(first + index) * interval;
            const double position = (time - edge.time) / fine;
            const auto sample = static_cast<std::size_t>(position);
            double value = response.settled();
            if (sample + 1 < samples.size()) {
                const double fraction = position - static_cast<double>(sample);
                value = samples[sample] + fraction * (samples[sample + 1] - samples[sample]);
            }
            wave.values[index] += edge.amplitude * value;
        }
        settled[std::max(begin, end)] += edge.amplitude * response.settled();
    }

    double sum = 0;
    for (std::size_t index = 0; index < count; ++index) {
        sum += settled[index];
        wave.values[index] += sum;
    }
    return wave;
}

// An edge moved by dt changes the far end by -a e'(t - t_edge) dt, so independent draws of sigma on
// every edge give sigma^2 times the sum of a^2 e'^2 over the edges in reach.
Waveform jitter_variance(const EdgeResponse& response, const std::vector<Edge>& edges, double interval,
                         std::size_t count, std::size_t first) {
    Waveform variance;
    variance.start = static_cast<double>(first) * interval;
    variance.interval = interval;
    variance.values.assign(count, 0.0);
    const auto& samples = response.samples();
    const double fine = response.interval();
    const double offset = static_cast<double>(first);
    const double end_of_piece = static_cast<double>(count);

    for (const Edge& edge : edges) {
        const double begin_at = std::max(0.0, std::ceil(edge.time / interval)) - offset;
        const double end_at = std::ceil((edge.time + response.window()) / interval) - offset;
        const auto begin = static_cast<std::size_t>(std::clamp(begin_at, 0.0, end_of_piece));
        const auto end = static_cast<std::size_t>(std::clamp(end_at, 0.0, end_of_piece));
        for (std::size_t index = begin; index < end; ++index) {
            const double position = (static_cast<double>(first + index) * interval - edge.time) / fine;
            const auto sample = static_cast<std::size_t>(position);
            if (sample + 1 < samples.size()) {
                const double slope = (samples[sample + 1] - samples[sample]) / fine;
                variance.values[index] += edge.amplitude * edge.amplitude * slope * slope;
            }
        }
    }
    return variance;
}

}  // namespace raistep
