// Phase noise, jitter and spurs

#pragma once

#include <complex>
#include <cstddef>
#include <stdexcept>
#include <string>
#include <vector>

namespace crevo::noise {

class NoiseError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// One-sided power spectral density, in the sequence's unit squared per Hz
struct Spectrum {
  std::vector<double> frequency_hz;
  std::vector<double> density;
  double resolution_hz = 0.0;
  int segments = 0;
};

// Welch's method: Hann window, half overlap, each segment's mean removed. The
// density is divided by the window's power sum, so white noise keeps its level.
Spectrum welch(const std::vector<double> &samples, double sample_rate_hz, std::size_t segment_length);

// Single-sideband phase noise in dBc/Hz, from the spectrum of a phase in radians
std::vector<double> phase_noise_dbc_hz(const Spectrum &phase_spectrum);

// Phase in radians at a carrier, from a time error sequence in seconds
std::vector<double> time_to_phase(const std::vector<double> &time_error_s, double carrier_hz);

// RMS of the part of a sequence between two offsets, from its spectrum
double integrated_rms(const Spectrum &spectrum, double low_hz, double high_hz);

// Integrated jitter in seconds of a time error sequence, over a band
double integrated_jitter_s(const std::vector<double> &time_error_s, double sample_rate_hz, double low_hz,
                           double high_hz, std::size_t segment_length);

// Complex peak amplitude of a sine at one frequency (Hann window, transform at exactly that frequency)
std::complex<double> tone_phasor(const std::vector<double> &samples, double sample_rate_hz, double frequency_hz);

// Peak amplitude of a sine at one frequency, from a Hann-windowed transform at exactly that frequency
double tone_amplitude(const std::vector<double> &samples, double sample_rate_hz, double frequency_hz);

// Level of each sideband in dBc for a phase in radians modulated at an offset
double spur_dbc(const std::vector<double> &phase_rad, double sample_rate_hz, double offset_hz);

// Highest of several spurs, and the offset where it sits
struct Spur {
  double offset_hz = 0.0;
  double level_dbc = 0.0;
};
Spur worst_spur(const std::vector<double> &phase_rad, double sample_rate_hz, const std::vector<double> &offsets_hz);

// Peak-to-peak of a sequence
double peak_to_peak(const std::vector<double> &samples);

// Peak amplitude of the tones at the given frequencies. A tone within four bins of one already
// taken is skipped, so a frequency listed twice counts once.
struct Tone {
  double frequency_hz = 0.0;
  double amplitude = 0.0;
};
std::vector<Tone> tones_at(const std::vector<double> &samples, double sample_rate_hz, const std::vector<double> &tones_hz);

// Bound on the peak-to-peak of the periodic part of a sequence: twice the summed peak amplitudes
// of its tones at the given frequencies
double periodic_peak_to_peak(const std::vector<double> &samples, double sample_rate_hz,
                             const std::vector<double> &tones_hz);

// A column of numbers, one a line; '#' starts a comment
std::vector<double> read_sequence(const std::string &path);

// Phase noise from the impulse sensitivity function for white current noise,
// Gamma_rms^2 (in^2/df) / (2 qmax^2 (2 pi f)^2), after Hajimiri and Lee, "A general
// theory of phase noise in electrical oscillators" (IEEE JSSC, 1998)
double isf_phase_noise_dbc_hz(double isf_rms, double current_noise_a2_hz, double charge_max_c, double offset_hz);

}  // namespace crevo::noise
