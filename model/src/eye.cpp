// Eye measurement and slicers

#include "raistep_model.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <utility>

namespace raistep {

// Take the middle of the longest run of phases at the top height, so a flat eye is not sampled at
// the edge of its flat top. The run may wrap from the last phase to the first.
int best_phase(const std::vector<double>& heights, double scale) {
    const int phases = static_cast<int>(heights.size());
    double top_height = -std::numeric_limits<double>::infinity();
    for (double height : heights) {
        if (!std::isnan(height)) {
            top_height = std::max(top_height, height);
        }
    }
    std::vector<bool> top(heights.size());
    for (int phase = 0; phase < phases; ++phase) {
        top[phase] = !std::isnan(heights[phase]) && heights[phase] >= top_height - 1e-9 * scale;
    }

    const int first_low = static_cast<int>(std::find(top.begin(), top.end(), false) - top.begin()) % phases;
    int best_start = 0;
    int best_length = 0;
    int start = 0;
    int length = 0;
    for (int position = 0; position < phases; ++position) {
        if (top[(first_low + 1 + position) % phases]) {
            if (length == 0) {
                start = position;
            }
            ++length;
            if (length > best_length) {
                best_start = start;
                best_length = length;
            }
        } else {
            length = 0;
        }
    }
    return (first_low + 1 + best_start + (best_length - 1) / 2) % phases;
}

// one UI less the widest gap between folded crossings, the gap across the UI boundary included
double crossing_spread(std::vector<double> folded, double unit_interval) {
    if (folded.size() < 2) {
        throw std::runtime_error(std::to_string(folded.size()) +
                                 " crossings of 0 V in the eye window, at least two needed");
    }
    std::sort(folded.begin(), folded.end());
    double widest = folded.front() + unit_interval - folded.back();
    for (std::size_t index = 1; index < folded.size(); ++index) {
        widest = std::max(widest, folded[index] - folded[index - 1]);
    }
    return unit_interval - widest;
}

Eye measure_eye(const Waveform& wave, double unit_interval, double t_start, double t_stop,
                const std::vector<int>& labels, int phases, Gaussian* noise, double noise_sigma) {
    if (!(unit_interval > 0)) {
        throw std::runtime_error("the unit interval must be above 0");
    }
    if (!(t_stop > t_start) || t_start < wave.start || t_stop > wave.end() + 1e-6 * wave.interval) {
        throw std::runtime_error("the eye window is empty or leaves the waveform");
    }
    if (phases < 2) {
        throw std::runtime_error("the eye needs at least two phases");
    }
    const int count = static_cast<int>(std::floor((t_stop - t_start) / unit_interval + 1e-9));
    if (count < 2) {
        throw std::runtime_error("the eye window holds fewer than two whole UI");
    }
    if (static_cast<int>(labels.size()) < count) {
        throw std::runtime_error("fewer sent bits than UI in the eye window");
    }

    // sample every phase and measure its opening
    std::vector<std::vector<double>> values(phases, std::vector<double>(count));
    std::vector<double> heights(phases);
    double scale = 1e-30;
    for (int phase = 0; phase < phases; ++phase) {
        double lowest_one = std::numeric_limits<double>::infinity();
        double highest_zero = -std::numeric_limits<double>::infinity();
        for (int unit = 0; unit < count; ++unit) {
            const double time = t_start + unit_interval * (unit + static_cast<double>(phase) / phases);
            double value = wave.at(std::min(time, t_stop));
            if (noise != nullptr && noise_sigma > 0) {
                value += noise_sigma * (*noise)();
            }
            values[phase][unit] = value;
            scale = std::max(scale, std::abs(value));
            if (labels[unit]) {
                lowest_one = std::min(lowest_one, value);
            } else {
                highest_zero = std::max(highest_zero, value);
            }
        }
        const bool both = std::isfinite(lowest_one) && std::isfinite(highest_zero);
        heights[phase] = both ? lowest_one - highest_zero : std::numeric_limits<double>::quiet_NaN();
    }
    if (std::all_of(heights.begin(), heights.end(), [](double height) { return std::isnan(height); })) {
        throw std::runtime_error("no phase has both ones and zeros to measure an eye");
    }

    // fold the 0 V crossings, a sample at 0 V counting as positive
    std::vector<double> folded;
    for (std::size_t index = 0; index + 1 < wave.values.size(); ++index) {
        const double time = wave.start + wave.interval * static_cast<double>(index);
        if (time < t_start || time + wave.interval > t_stop + 1e-6 * wave.interval) {
            continue;
        }
        const double before = wave.values[index];
        const double after = wave.values[index + 1];
        if ((before >= 0) != (after >= 0)) {
            const double crossing = time - before * wave.interval / (after - before);
            folded.push_back(std::fmod(crossing - t_start, unit_interval));
        }
    }

    Eye eye;
    const int best = best_phase(heights, scale);
    eye.phase = unit_interval * best / phases;
    eye.height = heights[best];
    eye.spread = crossing_spread(std::move(folded), unit_interval);
    eye.width_ui = 1 - eye.spread / unit_interval;
    eye.dj_ui = eye.spread / unit_interval;
    eye.best_samples = values[best];
    return eye;
}

// both slicers, at +20 mV and -20 mV, must read the sent bit
bool slicer_agrees(double sample, int bit) {
    return bit ? sample > slicer_threshold : sample <= -slicer_threshold;
}

// Chance that Gaussian noise of this sigma makes the slicers miss the bit, from the Gaussian tail
// beyond the margin to the slicer that decides it
double slicer_error_probability(double sample, int bit, double sigma) {
    if (sigma < 0) {
        throw std::runtime_error("the noise sigma must not be negative");
    }
    if (sigma == 0) {
        return slicer_agrees(sample, bit) ? 0 : 1;
    }
    const double margin = bit ? sample - slicer_threshold : -slicer_threshold - sample;
    return 0.5 * std::erfc(margin / (sigma * std::sqrt(2.0)));
}

}  // namespace raistep
