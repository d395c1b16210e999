// Driver tap currents

#include "raistep_model.hpp"

#include <cmath>
#include <stdexcept>

namespace raistep {

namespace {

constexpr double two_pi = 6.28318530717958647692;

int checked_code(int code) {
    if (code < 0 || code > top_code) {
        throw std::runtime_error("code must be from 0 to " + std::to_string(top_code) + ", not " + std::to_string(code));
    }
    return code;
}

int symbol(int bit) {
    if (bit != 0 && bit != 1) {
        throw std::runtime_error("a bit must be 0 or 1, not " + std::to_string(bit));
    }
    return 2 * bit - 1;
}

}  // namespace

// splitmix64 drives a Box-Muller pair, so a seed gives the same draws with any compiler
Gaussian::Gaussian(std::uint64_t seed, std::uint64_t stream)
    : state_(seed * 0x9E3779B97F4A7C15ULL + stream * 0xD1B54A32D192ED03ULL) {}

std::uint64_t Gaussian::next() {
    std::uint64_t value = (state_ += 0x9E3779B97F4A7C15ULL);
    value = (value ^ (value >> 30)) * 0xBF58476D1CE4E5B9ULL;
    value = (value ^ (value >> 27)) * 0x94D049BB133111EBULL;
    return value ^ (value >> 31);
}

double Gaussian::operator()() {
    if (has_spare_) {
        has_spare_ = false;
        return spare_;
    }
    const double uniform = (static_cast<double>(next() >> 11) + 1.0) * 0x1.0p-53;
    const double angle = two_pi * static_cast<double>(next() >> 11) * 0x1.0p-53;
    const double radius = std::sqrt(-2.0 * std::log(uniform));
    spare_ = radius * std::sin(angle);
    has_spare_ = true;
    return radius * std::cos(angle);
}

Driver::Driver(const DriverParameters& parameters, double jitter_sigma, std::uint64_t seed)
    : parameters_(parameters), jitter_sigma_(jitter_sigma), jitter_(seed, 1) {}

// as if the bit had been sent forever at this code
void Driver::settle(int bit, int code) {
    last_ = before_last_ = symbol(bit);
    code_ = checked_code(code);
}

// During bit n the current is I_m s[n] - I_p s[n-1]. At boundary n each stream steps from its old
// level to its new one, the post stream carrying the bit before.
void Driver::send(int bit, int code, std::vector<Edge>& edges) {
    const int now = symbol(bit);
    checked_code(code);

    // step the main stream
    const double main_before = parameters_.main_current[code_] * last_;
    const double main_after = parameters_.main_current[code] * now;
    add_edge(main_after - main_before, Stream::main, now - last_, edges);

    // step the post stream, one UI late and subtracted
    const double post_before = -parameters_.post_current[code_] * before_last_;
    const double post_after = -parameters_.post_current[code] * last_;
    add_edge(post_after - post_before, Stream::post, last_ - before_last_, edges);

    before_last_ = last_;
    last_ = now;
    code_ = code;
    ++next_;
}

// The direction is that of the stream's own data, not the sign of its current, so a post edge whose
// data rises takes the post rising delay although it lowers the output. A change of code alone moves
// no data and keeps the boundary. An edge's time is where its step starts, the step's lead ahead of
// its crossing.
void Driver::add_edge(double amplitude, Stream stream, int direction, std::vector<Edge>& edges) {
    if (amplitude == 0) {
        return;
    }
    double offset = (direction == 0 ? 0.0 : parameters_.edge_offset(stream, direction > 0)) - parameters_.step_lead;
    if (jitter_sigma_ > 0) {
        offset += jitter_sigma_ * jitter_();
    }
    edges.push_back({next_, offset, static_cast<double>(next_) * parameters_.unit_interval + offset, amplitude});
}

double Driver::current() const {
    return parameters_.main_current[code_] * last_ - parameters_.post_current[code_] * before_last_;
}

const Pattern& pattern_named(const std::string& name) {
    for (const Pattern& pattern : patterns) {
        if (name == pattern.name) {
            return pattern;
        }
    }
    throw std::runtime_error("unknown pattern '" + name + "', expected prbs7, prbs15 or prbs31");
}

const Pattern& pattern_numbered(int number) {
    for (const Pattern& pattern : patterns) {
        if (number == pattern.number) {
            return pattern;
        }
    }
    throw std::runtime_error("unknown pattern number " + std::to_string(number) + ", expected 0, 1 or 2");
}

// A seed of 0 stands for the all-ones state.
std::vector<int> prbs(const Pattern& pattern, std::size_t count, std::uint32_t seed) {
    const std::uint32_t mask = pattern.all_ones();
    if (seed == 0) {
        seed = mask;
    }
    if (seed > mask) {
        throw std::runtime_error(std::string(pattern.name) + " seed must be a nonzero " +
                                 std::to_string(pattern.order) + "-bit state");
    }
    std::vector<int> bits(count);
    std::uint32_t state = seed;
    for (auto& bit : bits) {
        bit = static_cast<int>(((state >> (pattern.order - 1)) ^ (state >> (pattern.tap - 1))) & 1U);
        state = ((state << 1) | static_cast<std::uint32_t>(bit)) & mask;
    }
    return bits;
}

std::vector<int> prbs7(std::size_t count, int seed) {
    if (seed <= 0 || seed >= 0x80) {
        throw std::runtime_error("PRBS7 seed must be a nonzero 7-bit state");
    }
    return prbs(prbs7_pattern, count, static_cast<std::uint32_t>(seed));
}

}  // namespace raistep
