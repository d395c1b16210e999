// Long runs in pieces

#include "raistep_model.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace raistep {

namespace {

// The far-end waveform of one stream of bits, a piece at a time. Edges whose whole response ends
// before a piece are folded into its starting level, so memory holds one piece and the edges in reach.
class PieceSource {
public:
    PieceSource(const Model& model, const std::vector<int>& bits, int code, double jitter_sigma, std::uint64_t seed)
        : model_(model), bits_(bits), code_(code), driver_(model.parameters(), jitter_sigma, seed) {
        driver_.settle(bits.front(), code);
        level_ = model.response().settled() * driver_.current();
    }

    // Pieces must come in rising order of their first sample.
    Waveform piece(std::size_t first, std::size_t count, Waveform* variance) {
        const double unit_interval = model_.parameters().unit_interval;
        const double interval = unit_interval / phases_per_ui;
        const double last_time = static_cast<double>(first + count - 1) * interval;

        // send the bits whose edges can fall within the piece
        // Skew and jitter move an edge by far less than a UI, so a bit sent one UI and the step's lead
        // after the end of the piece cannot reach back into it. An edge that does would be lost, which
        // is refused.
        const double reach = last_time + unit_interval + model_.parameters().step_lead;
        while (sent_ < bits_.size() && static_cast<double>(sent_) * unit_interval <= reach) {
            const std::size_t before = edges_.size();
            driver_.send(bits_[sent_], code_, edges_);
            for (std::size_t index = before; index < edges_.size(); ++index) {
                if (edges_[index].time < reached_) {
                    throw std::runtime_error("an edge of bit " + std::to_string(sent_) +
                                             " moved back into a finished piece");
                }
            }
            ++sent_;
        }
        reached_ = last_time;

        // fold the settled edges into the level
        const double window = model_.response().window();
        const double settled = model_.response().settled();
        const double first_sample = static_cast<double>(first);
        auto finished = [&](const Edge& edge) { return std::ceil((edge.time + window) / interval) <= first_sample; };
        for (const Edge& edge : edges_) {
            if (finished(edge)) {
                level_ += edge.amplitude * settled;
            }
        }
        edges_.erase(std::remove_if(edges_.begin(), edges_.end(), finished), edges_.end());

        if (variance != nullptr) {
            *variance = jitter_variance(model_.response(), edges_, interval, count, first);
        }
        return superpose(model_.response(), level_, edges_, interval, count, first);
    }

private:
    const Model& model_;
    const std::vector<int>& bits_;
    int code_;
    Driver driver_;
    std::vector<Edge> edges_;
    double level_ = 0;
    double reached_ = -std::numeric_limits<double>::infinity();
    std::size_t sent_ = 0;
};

}  // namespace

// Bit k of the run is measured over the UI centred on k T + cursor, as in Model::eye, and the pieces
// split that window at whole UI. The eye and the expected errors come from a pass with noise and
// jitter off, and the counted errors from a second pass with both on.
LongRun long_run(const Model& model, const std::vector<int>& bits, int code, int skip, double noise_sigma,
                 double jitter_sigma, std::uint64_t seed, long long piece_bits) {
    if (skip < 0) {
        throw std::runtime_error("the count of skipped bits must not be negative");
    }
    if (piece_bits < 2) {
        throw std::runtime_error("a piece must hold at least two bits");
    }
    if (noise_sigma < 0 || jitter_sigma < 0) {
        throw std::runtime_error("noise and jitter must not be negative");
    }
    if (bits.empty()) {
        throw std::runtime_error("no bits to send");
    }
    const double unit_interval = model.parameters().unit_interval;
    const double interval = unit_interval / phases_per_ui;
    const std::size_t samples = bits.size() * phases_per_ui;
    const double t_start = skip * unit_interval + model.cursor() - unit_interval / 2;

    // count the bits whose UI lies wholly within the waveform
    LongRun run;
    run.first_bit = skip;
    const double wave_end = interval * static_cast<double>(samples - 1);
    run.bit_count = static_cast<long long>(std::floor((wave_end - t_start) / unit_interval + 1e-9));
    run.bit_count = std::min(run.bit_count, static_cast<long long>(bits.size()) - skip);
    if (t_start < 0 || run.bit_count < 2) {
        throw std::runtime_error(std::to_string(bits.size()) + " bits leave fewer than two complete bits at the far end" +
                                 " after skipping " + std::to_string(skip) + " (the line holds " +
                                 std::to_string(model.lag_bits()) + ")");
    }
    const double t_stop = t_start + static_cast<double>(run.bit_count) * unit_interval;
    auto boundary = [&](long long unit) { return t_start + static_cast<double>(unit) * unit_interval; };

    // visit each piece with the samples that its UI need
    auto visit = [&](PieceSource& source, bool with_variance, auto&& use) {
        for (long long first_unit = 0; first_unit < run.bit_count; first_unit += piece_bits) {
            const long long last_unit = std::min(first_unit + piece_bits, run.bit_count);
            const auto first = static_cast<std::size_t>(std::floor(boundary(first_unit) / interval));
            const auto last = std::min(static_cast<std::size_t>(std::ceil(boundary(last_unit) / interval)) + 1,
                                       samples - 1);
            Waveform variance;
            const Waveform wave = source.piece(first, last - first + 1, with_variance ? &variance : nullptr);
            use(wave, variance, first_unit, last_unit, first, last);
        }
    };
    auto sample_time = [&](long long unit, int phase) {
        return t_start + unit_interval * (static_cast<double>(unit) + static_cast<double>(phase) / phases_per_ui);
    };

    // measure the noiseless eye and the expected errors
    std::vector<double> lowest_one(phases_per_ui, std::numeric_limits<double>::infinity());
    std::vector<double> highest_zero(phases_per_ui, -std::numeric_limits<double>::infinity());
    std::vector<long long> clean_errors(phases_per_ui, 0);
    run.phases.assign(phases_per_ui, PhaseCount());
    std::vector<double> folded;
    double scale = 1e-30;
    PieceSource clean(model, bits, code, 0, seed);
    visit(clean, jitter_sigma > 0, [&](const Waveform& wave, const Waveform& variance, long long first_unit,
                                       long long last_unit, std::size_t first, std::size_t last) {
        for (long long unit = first_unit; unit < last_unit; ++unit) {
            const int bit = bits[static_cast<std::size_t>(skip + unit)];
            for (int phase = 0; phase < phases_per_ui; ++phase) {
                const double time = std::min(sample_time(unit, phase), t_stop);
                const double value = wave.at(time);
                scale = std::max(scale, std::abs(value));
                if (bit) {
                    lowest_one[phase] = std::min(lowest_one[phase], value);
                } else {
                    highest_zero[phase] = std::max(highest_zero[phase], value);
                }
                clean_errors[phase] += slicer_agrees(value, bit) ? 0 : 1;
                double sigma_squared = noise_sigma * noise_sigma;
                if (jitter_sigma > 0) {
                    sigma_squared += jitter_sigma * jitter_sigma * variance.at(time);
                }
                run.phases[phase].expected_errors += slicer_error_probability(value, bit, std::sqrt(sigma_squared));
            }
        }

        // fold the crossings of the segments that start in this piece
        for (std::size_t index = first; index < last; ++index) {
            const double time = interval * static_cast<double>(index);
            if (time < boundary(first_unit) || time >= boundary(last_unit) ||
                time + interval > t_stop + 1e-6 * interval) {
                continue;
            }
            const double before = wave.values[index - first];
            const double after = wave.values[index - first + 1];
            if ((before >= 0) != (after >= 0)) {
                const double crossing = time - before * interval / (after - before);
                folded.push_back(std::fmod(crossing - t_start, unit_interval));
            }
        }
    });

    // pick the best phase as Model::eye does
    std::vector<double> heights(phases_per_ui);
    for (int phase = 0; phase < phases_per_ui; ++phase) {
        const bool both = std::isfinite(lowest_one[phase]) && std::isfinite(highest_zero[phase]);
        heights[phase] = both ? lowest_one[phase] - highest_zero[phase] : std::numeric_limits<double>::quiet_NaN();
        run.phases[phase].lowest_one = lowest_one[phase];
        run.phases[phase].highest_zero = highest_zero[phase];
        run.phases[phase].errors = clean_errors[phase];
    }
    if (std::all_of(heights.begin(), heights.end(), [](double height) { return std::isnan(height); })) {
        throw std::runtime_error("no phase has both ones and zeros to measure an eye");
    }
    run.best_phase = best_phase(heights, scale);
    run.eye.phase = unit_interval * run.best_phase / phases_per_ui;
    run.eye.height = heights[run.best_phase];
    run.eye.spread = crossing_spread(std::move(folded), unit_interval);
    run.eye.width_ui = 1 - run.eye.spread / unit_interval;
    run.eye.dj_ui = run.eye.spread / unit_interval;
    if (noise_sigma == 0 && jitter_sigma == 0) {
        return run;
    }

    // count the slicer errors with noise and jitter on
    for (auto& phase : run.phases) {
        phase.errors = 0;
    }
    PieceSource noisy(model, bits, code, jitter_sigma, seed);
    Gaussian noise(seed, 2);
    visit(noisy, false, [&](const Waveform& wave, const Waveform&, long long first_unit, long long last_unit,
                            std::size_t, std::size_t) {
        for (long long unit = first_unit; unit < last_unit; ++unit) {
            const int bit = bits[static_cast<std::size_t>(skip + unit)];
            for (int phase = 0; phase < phases_per_ui; ++phase) {
                double value = wave.at(std::min(sample_time(unit, phase), t_stop));
                if (noise_sigma > 0) {
                    value += noise_sigma * noise();
                }
                run.phases[phase].errors += slicer_agrees(value, bit) ? 0 : 1;
            }
        }
    });
    return run;
}

}  // namespace raistep
