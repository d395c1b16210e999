// Board stripline pair

#include "raistep_model.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace raistep {

namespace {

constexpr double pi = 3.14159265358979323846;
const Complex j(0, 1);

// The chain matrix is singular at DC, so DC is evaluated just above it.
constexpr double lowest_frequency = 1e-3;

}  // namespace

Complex StriplinePair::dielectric_shape(double frequency) const {
    const double omega = 2 * pi * frequency;
    const double low = 2 * pi * dielectric_low;
    const double high = 2 * pi * dielectric_high;
    return std::log((high + j * omega) / (low + j * omega)) / std::log(high / low);
}

// Djordjevic-Sarkar permittivity, fixed by er and tan d at 1 GHz
Complex StriplinePair::permittivity(double frequency) const {
    const Complex reference = dielectric_shape(reference_frequency);
    const double spread = -loss_tangent_ref * permittivity_ref / reference.imag();
    const double high_limit = permittivity_ref - spread * reference.real();
    return high_limit + spread * dielectric_shape(frequency);
}

Complex StriplinePair::conductor_impedance(double frequency) const {
    return dc_resistance * std::sqrt(1.0 + 2.0 * j * frequency / skin_frequency);
}

// Even and odd modes of the symmetric pair. The differential mode sees L - M and C + Cm, the common
// mode L + M and C - Cm, and the conductor impedance adds to both.
StriplinePair::Mode StriplinePair::mode(double frequency, bool differential) const {
    const double omega = 2 * pi * frequency;
    const double sign = differential ? -1.0 : 1.0;
    const Complex scale = permittivity(frequency) / permittivity_ref;
    const Complex series = conductor_impedance(frequency) + j * omega * (self_inductance + sign * mutual_inductance);
    const Complex shunt = j * omega * scale * (self_capacitance - sign * mutual_capacitance);
    return {std::sqrt(series * shunt), std::sqrt(series / shunt)};
}

// With v_d = v_p - v_n and i_d = (i_p - i_n) / 2, the odd mode of line impedance Z gives
// [v_d1, i_d1] = [[cosh, 2 Z sinh], [sinh / (2 Z), cosh]] [v_d2, i_d2], with i_d2 leaving.
StriplinePair::Chain StriplinePair::differential_chain(double frequency) const {
    const Mode odd = mode(std::max(frequency, lowest_frequency), true);
    const Complex electrical = odd.gamma * length;
    const Complex decay = std::exp(-2.0 * electrical);
    const Complex cosh = (1.0 + decay) / 2.0;
    const Complex sinh = (1.0 - decay) / 2.0;
    return {cosh, 2.0 * odd.impedance * sinh, sinh / (2.0 * odd.impedance), cosh, std::exp(-electrical)};
}

Complex StriplinePair::sdd21(double frequency, double reference) const {
    const Chain chain = differential_chain(frequency);
    return 2.0 * chain.factor / (chain.a + chain.b / reference + chain.c * reference + chain.d);
}

double StriplinePair::loss_db(double frequency) const {
    return -20 * std::log10(std::abs(sdd21(frequency)));
}

// phase delay of the differential mode
double StriplinePair::delay(double frequency) const {
    return mode(frequency, true).gamma.imag() * length / (2 * pi * frequency);
}

// The loss rises with length, so bisection finds the one length that gives it.
StriplinePair line_for_loss(double loss_db) {
    if (!(std::isfinite(loss_db) && loss_db >= 0.5 && loss_db <= 80)) {
        throw std::runtime_error("loss must be a number of dB from 0.5 to 80, not " + std::to_string(loss_db));
    }
    StriplinePair line;
    double short_end = 1e-3;
    double long_end = 100.0;
    while (long_end - short_end > 1e-10) {
        line.length = (short_end + long_end) / 2;
        if (line.loss_db() < loss_db) {
            short_end = line.length;
        } else {
            long_end = line.length;
        }
    }
    line.length = (short_end + long_end) / 2;
    return line;
}

// far-end differential voltage per ampere of differential drive current
Complex transimpedance(const StriplinePair& line, const DriverParameters& parameters, double frequency) {
    const double omega = 2 * pi * frequency;
    const StriplinePair::Chain chain = line.differential_chain(frequency);
    const Complex near = 1.0 / (2 * parameters.load) + j * omega * parameters.output_capacitance / 2.0;
    const Complex far = 1.0 / (2 * parameters.termination) + j * omega * parameters.far_pad / 2.0;
    return chain.factor / (near * (chain.a + chain.b * far) + chain.c + chain.d * far);
}

}  // namespace raistep
