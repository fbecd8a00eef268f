// Phase noise, jitter and spurs

#include "crevo/noise.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <numeric>

namespace crevo::noise {

namespace {

constexpr double kPi = 3.14159265358979323846;

bool power_of_two(std::size_t value) { return value >= 2 && (value & (value - 1)) == 0; }

// In-place radix-2 transform
void fft(std::vector<std::complex<double>> &data) {
  const std::size_t size = data.size();
  for (std::size_t i = 1, j = 0; i < size; ++i) {
    std::size_t bit = size >> 1;
    for (; j & bit; bit >>= 1) j ^= bit;
    j ^= bit;
    if (i < j) std::swap(data[i], data[j]);
  }
  for (std::size_t length = 2; length <= size; length <<= 1) {
    const std::complex<double> root = std::polar(1.0, -2.0 * kPi / length);
    for (std::size_t start = 0; start < size; start += length) {
      std::complex<double> twiddle = 1.0;
      for (std::size_t k = 0; k < length / 2; ++k) {
        const auto even = data[start + k];
        const auto odd = data[start + k + length / 2] * twiddle;
        data[start + k] = even + odd;
        data[start + k + length / 2] = even - odd;
        twiddle *= root;
      }
    }
  }
}

std::vector<double> hann(std::size_t length) {
  std::vector<double> window(length);
  for (std::size_t n = 0; n < length; ++n) window[n] = 0.5 - 0.5 * std::cos(2.0 * kPi * n / length);
  return window;
}

void check_rate(double sample_rate_hz) {
  if (!(sample_rate_hz > 0.0) || !std::isfinite(sample_rate_hz)) throw NoiseError("the sample rate must be positive");
}

void check_finite(const std::vector<double> &samples) {
  for (double value : samples)
    if (!std::isfinite(value)) throw NoiseError("the sequence holds a value that is not finite");
}

}  // namespace

Spectrum welch(const std::vector<double> &samples, double sample_rate_hz, std::size_t segment_length) {
  check_rate(sample_rate_hz);
  check_finite(samples);
  if (!power_of_two(segment_length)) throw NoiseError("the segment length must be a power of two");
  if (samples.size() < segment_length) throw NoiseError("the sequence is shorter than one segment");

  const auto window = hann(segment_length);
  const double window_power = std::inner_product(window.begin(), window.end(), window.begin(), 0.0);
  const std::size_t hop = segment_length / 2;
  const std::size_t bins = segment_length / 2 + 1;

  Spectrum spectrum;
  spectrum.resolution_hz = sample_rate_hz / segment_length;
  spectrum.density.assign(bins, 0.0);
  std::vector<std::complex<double>> data(segment_length);

  // Average the windowed periodograms
  for (std::size_t start = 0; start + segment_length <= samples.size(); start += hop) {
    const double mean = std::accumulate(samples.begin() + start, samples.begin() + start + segment_length, 0.0) / segment_length;
    for (std::size_t n = 0; n < segment_length; ++n) data[n] = (samples[start + n] - mean) * window[n];
    fft(data);
    for (std::size_t k = 0; k < bins; ++k) spectrum.density[k] += std::norm(data[k]);
    ++spectrum.segments;
  }

  // Scale to a one-sided density
  for (std::size_t k = 0; k < bins; ++k) {
    const double sides = (k == 0 || k == bins - 1) ? 1.0 : 2.0;
    spectrum.density[k] *= sides / (sample_rate_hz * window_power * spectrum.segments);
    spectrum.frequency_hz.push_back(k * spectrum.resolution_hz);
  }
  return spectrum;
}

std::vector<double> phase_noise_dbc_hz(const Spectrum &phase_spectrum) {
  std::vector<double> level;
  for (double density : phase_spectrum.density) level.push_back(10.0 * std::log10(std::max(density, 1e-300) / 2.0));
  return level;
}

std::vector<double> time_to_phase(const std::vector<double> &time_error_s, double carrier_hz) {
  if (!(carrier_hz > 0.0)) throw NoiseError("the carrier must be positive");
  std::vector<double> phase;
  for (double error : time_error_s) phase.push_back(2.0 * kPi * carrier_hz * error);
  return phase;
}

double integrated_rms(const Spectrum &spectrum, double low_hz, double high_hz) {
  if (!(low_hz >= 0.0 && high_hz > low_hz)) throw NoiseError("the band must run from a lower to a higher offset");
  const double nyquist = spectrum.frequency_hz.back();
  if (high_hz > nyquist) throw NoiseError("the band reaches past half the sample rate");
  if (low_hz < 2.0 * spectrum.resolution_hz)
    throw NoiseError("the band starts below two bins of the spectrum; use longer segments");

  // Sum each bin over the part of its width inside the band
  double total = 0.0;
  const double half = spectrum.resolution_hz / 2.0;
  for (std::size_t k = 1; k < spectrum.density.size(); ++k) {
    const double bin_low = spectrum.frequency_hz[k] - half;
    const double bin_high = spectrum.frequency_hz[k] + half;
    const double overlap = std::min(bin_high, high_hz) - std::max(bin_low, low_hz);
    if (overlap > 0.0) total += spectrum.density[k] * overlap;
  }
  return std::sqrt(total);
}

double integrated_jitter_s(const std::vector<double> &time_error_s, double sample_rate_hz, double low_hz,
                           double high_hz, std::size_t segment_length) {
  return integrated_rms(welch(time_error_s, sample_rate_hz, segment_length), low_hz, high_hz);
}

std::complex<double> tone_phasor(const std::vector<double> &samples, double sample_rate_hz, double frequency_hz) {
  check_rate(sample_rate_hz);
  check_finite(samples);
  if (samples.size() < 16) throw NoiseError("too few samples for a tone");
  if (!(frequency_hz > 0.0 && frequency_hz < sample_rate_hz / 2.0))
    throw NoiseError("the tone must lie between zero and half the sample rate");
  const std::size_t length = samples.size();
  if (frequency_hz * length / sample_rate_hz < 4.0) throw NoiseError("the record holds fewer than four periods of the tone");

  // Transform at the tone itself, so there is no scalloping loss to correct
  const auto window = hann(length);
  const double mean = std::accumulate(samples.begin(), samples.end(), 0.0) / length;
  std::complex<double> sum = 0.0;
  double window_sum = 0.0;
  for (std::size_t n = 0; n < length; ++n) {
    sum += (samples[n] - mean) * window[n] * std::polar(1.0, -2.0 * kPi * frequency_hz * n / sample_rate_hz);
    window_sum += window[n];
  }
  return 2.0 * sum / window_sum;
}

double tone_amplitude(const std::vector<double> &samples, double sample_rate_hz, double frequency_hz) {
  return std::abs(tone_phasor(samples, sample_rate_hz, frequency_hz));
}

double spur_dbc(const std::vector<double> &phase_rad, double sample_rate_hz, double offset_hz) {
  const double index = tone_amplitude(phase_rad, sample_rate_hz, offset_hz);
  const double ratio = std::cyl_bessel_j(1.0, index) / std::cyl_bessel_j(0.0, index);
  return 20.0 * std::log10(std::max(ratio, 1e-15));
}

Spur worst_spur(const std::vector<double> &phase_rad, double sample_rate_hz, const std::vector<double> &offsets_hz) {
  if (offsets_hz.empty()) throw NoiseError("no spur offsets given");
  Spur worst{offsets_hz.front(), -1e9};
  for (double offset : offsets_hz) {
    const double level = spur_dbc(phase_rad, sample_rate_hz, offset);
    if (level > worst.level_dbc) worst = {offset, level};
  }
  return worst;
}

double peak_to_peak(const std::vector<double> &samples) {
  if (samples.empty()) throw NoiseError("no samples");
  check_finite(samples);
  const auto range = std::minmax_element(samples.begin(), samples.end());
  return *range.second - *range.first;
}

std::vector<Tone> tones_at(const std::vector<double> &samples, double sample_rate_hz, const std::vector<double> &tones_hz) {
  if (tones_hz.empty()) throw NoiseError("no tone frequencies given");
  check_rate(sample_rate_hz);
  const double spacing = 4.0 * sample_rate_hz / static_cast<double>(std::max<std::size_t>(samples.size(), 1));
  std::vector<Tone> taken;
  for (double frequency : tones_hz) {
    if (std::any_of(taken.begin(), taken.end(), [&](const Tone &other) { return std::fabs(other.frequency_hz - frequency) < spacing; }))
      continue;
    taken.push_back({frequency, tone_amplitude(samples, sample_rate_hz, frequency)});
  }
  return taken;
}

double periodic_peak_to_peak(const std::vector<double> &samples, double sample_rate_hz,
                             const std::vector<double> &tones_hz) {
  double sum = 0.0;
  for (const auto &tone : tones_at(samples, sample_rate_hz, tones_hz)) sum += tone.amplitude;
  return 2.0 * sum;
}

std::vector<double> read_sequence(const std::string &path) {
  std::ifstream file(path);
  if (!file) throw NoiseError("cannot open " + path);
  std::vector<double> values;
  std::string line;
  int number = 0;
  while (std::getline(file, line)) {
    ++number;
    const auto hash = line.find('#');
    if (hash != std::string::npos) line = line.substr(0, hash);
    const auto first = line.find_first_not_of(" \t\r");
    if (first == std::string::npos) continue;
    const auto last = line.find_last_not_of(" \t\r");
    const std::string text = line.substr(first, last - first + 1);
    errno = 0;
    char *end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (*end != '\0' || errno != 0 || !std::isfinite(value))
      throw NoiseError(path + ":" + std::to_string(number) + ": not a number: '" + text + "'");
    values.push_back(value);
  }
  if (values.empty()) throw NoiseError(path + ": no values");
  return values;
}

double isf_phase_noise_dbc_hz(double isf_rms, double current_noise_a2_hz, double charge_max_c, double offset_hz) {
  if (!(isf_rms > 0.0 && current_noise_a2_hz > 0.0 && charge_max_c > 0.0 && offset_hz > 0.0))
    throw NoiseError("every ISF input must be positive");
  const double angular = 2.0 * kPi * offset_hz;
  return 10.0 * std::log10(isf_rms * isf_rms * current_noise_a2_hz / (2.0 * charge_max_c * charge_max_c * angular * angular));
}

}  // namespace crevo::noise
