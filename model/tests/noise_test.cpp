// Known-answer tests of the noise library

#include "crevo/noise.hpp"

#include <cmath>
#include <cstdio>
#include <functional>
#include <random>
#include <string>
#include <vector>

namespace {

using namespace crevo::noise;

constexpr double kPi = 3.14159265358979323846;
constexpr double kSampleRate = 120e6;

int passed = 0;
int failed = 0;
std::string cases = ".";

void report(const std::string &name, bool good, const std::string &detail) {
  std::printf("  %-34s %s  %s\n", name.c_str(), good ? "pass" : "FAIL", detail.c_str());
  std::fflush(stdout);
  (good ? passed : failed)++;
}

void near(const std::string &name, double got, double expected, double tolerance) {
  char detail[160];
  std::snprintf(detail, sizeof detail, "got %.4g, expected %.4g within %.3g", got, expected, tolerance);
  report(name, std::fabs(got - expected) <= tolerance, detail);
}

void ratio(const std::string &name, double got, double expected, double tolerance) {
  char detail[160];
  std::snprintf(detail, sizeof detail, "got %.4g, expected %.4g within %.0f %%", got, expected, tolerance * 100);
  report(name, std::fabs(got / expected - 1.0) <= tolerance, detail);
}

void throws(const std::string &name, const std::function<void()> &action) {
  try {
    action();
  } catch (const NoiseError &error) {
    report(name, true, std::string("refused: ") + error.what());
    return;
  }
  report(name, false, "accepted");
}

std::vector<double> tones(std::size_t length, const std::vector<std::pair<double, double>> &index_and_offset) {
  std::vector<double> phase(length, 0.0);
  for (std::size_t n = 0; n < length; ++n)
    for (const auto &tone : index_and_offset)
      phase[n] += tone.first * std::sin(2.0 * kPi * tone.second * n / kSampleRate + 0.3);
  return phase;
}

std::vector<double> white(std::size_t length, double sigma, unsigned seed) {
  std::mt19937_64 random(seed);
  std::normal_distribution<double> normal(0.0, sigma);
  std::vector<double> samples(length);
  for (auto &sample : samples) sample = normal(random);
  return samples;
}

double dbc_of_index(double index) { return 20.0 * std::log10(index / 2.0); }

// Spurs of a tone of known modulation index, off the transform's bins
void test_spurs() {
  std::printf("spurs\n");
  const std::size_t length = 1 << 16;
  near("index 0.01 at 1.234 MHz", spur_dbc(tones(length, {{0.01, 1.234e6}}), kSampleRate, 1.234e6), dbc_of_index(0.01), 0.5);
  near("index 0.02 at 1.234 MHz", spur_dbc(tones(length, {{0.02, 1.234e6}}), kSampleRate, 1.234e6), dbc_of_index(0.02), 0.5);
  near("index 0.001 at 10 MHz", spur_dbc(tones(length, {{0.001, 10e6}}), kSampleRate, 10e6), dbc_of_index(0.001), 0.5);

  // Pick the higher of two unequal spurs whichever comes first
  const auto pair = tones(length, {{0.02, 2e6}, {0.002, 5e6}});
  const auto first = worst_spur(pair, kSampleRate, {2e6, 5e6});
  const auto second = worst_spur(pair, kSampleRate, {5e6, 2e6});
  report("worst of -34 and -54 dBc, both orders", first.offset_hz == 2e6 && second.offset_hz == 2e6,
         "offsets " + std::to_string(first.offset_hz) + " and " + std::to_string(second.offset_hz));
  const auto swapped = tones(length, {{0.002, 2e6}, {0.02, 5e6}});
  const auto third = worst_spur(swapped, kSampleRate, {2e6, 5e6});
  const auto fourth = worst_spur(swapped, kSampleRate, {5e6, 2e6});
  report("worst with the levels swapped", third.offset_hz == 5e6 && fourth.offset_hz == 5e6,
         "offsets " + std::to_string(third.offset_hz) + " and " + std::to_string(fourth.offset_hz));
  near("peak to peak of index 0.01", peak_to_peak(tones(length, {{0.01, 1.234e6}})), 0.02, 2e-4);
}

// Periodic part of a sequence: two tones of known amplitude under white noise
void test_periodic() {
  std::printf("periodic part\n");
  const std::size_t length = 1 << 16;
  auto error = white(length, 0.5e-12, 17);
  for (std::size_t n = 0; n < length; ++n)
    error[n] += 1e-12 * std::sin(2.0 * kPi * 10e6 * n / kSampleRate + 0.3) +
                0.5e-12 * std::sin(2.0 * kPi * 80e3 * n / kSampleRate + 1.1);
  ratio("1 ps and 0.5 ps tones in 0.5 ps rms noise", periodic_peak_to_peak(error, kSampleRate, {10e6, 80e3}), 3e-12, 0.05);
  ratio("a tone listed twice counts once", periodic_peak_to_peak(error, kSampleRate, {10e6, 80e3, 10e6}), 3e-12, 0.05);
  const double empty = periodic_peak_to_peak(white(length, 0.5e-12, 19), kSampleRate, {10e6, 80e3});
  report("noise alone at the two tones under 0.1 ps", empty < 0.1e-12, std::to_string(empty * 1e12) + " ps");
  throws("no tones", [&] { periodic_peak_to_peak(error, kSampleRate, {}); });
  throws("tone above half the sample rate", [&] { periodic_peak_to_peak(error, kSampleRate, {70e6}); });
}

// White phase noise of known density and its integrated jitter
void test_white_noise() {
  std::printf("white noise\n");
  const double sigma_rad = 1e-3;
  const auto phase = white(1 << 18, sigma_rad, 7);
  const auto spectrum = welch(phase, kSampleRate, 1 << 12);
  const auto level = phase_noise_dbc_hz(spectrum);
  double mean = 0.0;
  int bins = 0;
  for (std::size_t k = 1; k + 1 < level.size(); ++k, ++bins) mean += std::pow(10.0, level[k] / 10.0);
  mean /= bins;
  const double expected = sigma_rad * sigma_rad / kSampleRate;
  ratio("phase noise level", mean, expected, 0.1);

  // Average 16 bins around 1 MHz, where one bin alone scatters by about 30 %
  const auto centre = static_cast<std::size_t>(1e6 / spectrum.resolution_hz);
  double local = 0.0;
  for (std::size_t k = centre - 8; k < centre + 8; ++k) local += std::pow(10.0, level[k] / 10.0) / 16.0;
  ratio("level near 1 MHz", local, expected, 0.1);

  // One ps rms of white time error over 10 kHz to 40 MHz
  const double sigma_s = 1e-12;
  const auto error = white(1 << 18, sigma_s, 11);
  const double band = 40e6 - 10e3;
  const double jitter = integrated_jitter_s(error, kSampleRate, 10e3, 40e6, 1 << 15);
  ratio("jitter 10 kHz to 40 MHz", jitter, sigma_s * std::sqrt(2.0 * band / kSampleRate), 0.1);
  const double whole = integrated_jitter_s(error, kSampleRate, 10e3, 60e6, 1 << 15);
  ratio("jitter to half the sample rate", whole, sigma_s * std::sqrt(2.0 * (60e6 - 10e3) / kSampleRate), 0.1);

  // Phase at the output carrier
  near("1 ps at 1.8 GHz in rad", time_to_phase({1e-12}, 1.8e9)[0], 2.0 * kPi * 1.8e-3, 1e-6);
  near("1 ps at 3.6 GHz in rad", time_to_phase({1e-12}, 3.6e9)[0], 2.0 * kPi * 3.6e-3, 1e-6);

  // A tone inside the band adds its rms
  auto with_tone = white(1 << 18, sigma_s, 13);
  for (std::size_t n = 0; n < with_tone.size(); ++n) with_tone[n] += 2e-12 * std::sin(2.0 * kPi * 3e6 * n / kSampleRate);
  const double expected_tone = std::sqrt(sigma_s * sigma_s * 2.0 * band / kSampleRate + 2e-24);
  ratio("jitter of noise and a 2 ps tone", integrated_jitter_s(with_tone, kSampleRate, 10e3, 40e6, 1 << 15), expected_tone, 0.1);
}

// Impulse sensitivity arithmetic against a hand-worked value
void test_isf() {
  std::printf("impulse sensitivity\n");
  const double offset = 1e6;
  const double expected = 10.0 * std::log10(0.25 * 1e-22 / (2.0 * 1e-24 * std::pow(2.0 * kPi * offset, 2)));
  near("gamma 0.5, 1e-22 A2/Hz, 1 pC", isf_phase_noise_dbc_hz(0.5, 1e-22, 1e-12, offset), expected, 0.05);
  near("twice the current noise", isf_phase_noise_dbc_hz(0.5, 2e-22, 1e-12, offset), expected + 3.0103, 0.05);
  near("twice the offset", isf_phase_noise_dbc_hz(0.5, 1e-22, 1e-12, 2 * offset), expected - 6.0206, 0.05);
}

// Arguments out of order or out of range
void test_refusals() {
  std::printf("refusals\n");
  const auto error = white(1 << 16, 1e-12, 3);
  throws("band given high to low", [&] { integrated_jitter_s(error, kSampleRate, 40e6, 10e3, 1 << 14); });
  throws("band past half the sample rate", [&] { integrated_jitter_s(error, kSampleRate, 10e3, 70e6, 1 << 14); });
  throws("band below the resolution", [&] { integrated_jitter_s(error, kSampleRate, 10e3, 40e6, 1 << 10); });
  throws("negative sample rate", [&] { welch(error, -kSampleRate, 1 << 10); });
  throws("segment not a power of two", [&] { welch(error, kSampleRate, 1000); });
  throws("segment longer than the record", [&] { welch(error, kSampleRate, 1 << 17); });
  throws("spur at a negative offset", [&] { spur_dbc(error, kSampleRate, -1e6); });
  throws("spur above half the sample rate", [&] { spur_dbc(error, kSampleRate, 61e6); });
  throws("ISF with a negative offset", [] { isf_phase_noise_dbc_hz(0.5, 1e-22, 1e-12, -1e6); });
  throws("a value that is not finite", [&] {
    auto broken = error;
    broken[5] = std::nan("");
    welch(broken, kSampleRate, 1 << 10);
  });
}

// Sequence files, good and bad
void test_files() {
  std::printf("files\n");
  const auto values = read_sequence(cases + "/sequence.txt");
  report("four values with a comment", values.size() == 4 && values[0] == 1e-12 && values[3] == -2.5e-12,
         std::to_string(values.size()) + " values");
  throws("missing file", [] { read_sequence(cases + "/no_such_file.txt"); });
  throws("empty file", [] { read_sequence(cases + "/empty.txt"); });
  throws("garbled file", [] { read_sequence(cases + "/garbled.txt"); });
}

}  // namespace

int main(int argc, char **argv) {
  if (argc != 2) {
    std::fprintf(stderr, "usage: noise_test CASES_FOLDER\n");
    return 2;
  }
  cases = argv[1];
  test_spurs();
  test_periodic();
  test_white_noise();
  test_isf();
  test_refusals();
  test_files();
  std::printf("noise library: %d passed, %d failed\n", passed, failed);
  return failed == 0 && passed > 0 ? 0 : 1;
}
