#include <algorithm>
#include <string>

#include "check.hpp"
#include "signals.hpp"

using namespace measure::testing;

namespace {

std::vector<std::string> prbs_args(const std::string& wave, const std::string& edge = "rise") {
    return {"prbs", "--wave", wave, "--clock", "v(xdut.clk)", "--edge", edge, "--threshold", "0.9",
            "--delay", "0", "--start", "0", "--data", "v(xdut.q0),v(xdut.q1),v(xdut.q2),v(xdut.q3)"};
}

std::vector<std::string> with(std::vector<std::string> args, const std::vector<std::string>& more) {
    args.insert(args.end(), more.begin(), more.end());
    return args;
}

const std::string edge_columns = "v(xdut.e0),v(xdut.e1),v(xdut.e2),v(xdut.e3)";

size_t runs_of_equal_bits(const measure::Bits& bits) {
    size_t count = 0;
    for (size_t k = 0; k + 1 < bits.size(); ++k) count += bits[k] == bits[k + 1];
    return count;
}

}  // namespace

MEASURE_TEST(prbs7_generator_matches_recurrence) {
    const auto& sequence = measure::prbs7();
    check.expect(sequence == reference_prbs7(), "generator equals b[n] = b[n-6] ^ b[n-7]");
    check.expect(std::count(sequence.begin(), sequence.end(), true) == 64, "64 ones in a period");
    const measure::Bits opening{0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1};
    check.expect(std::equal(opening.begin(), opening.end(), sequence.begin()), "phase 0 opens with six zeros");
}

MEASURE_TEST(prbs_true_sequence_at_any_phase) {
    for (size_t phase : {0, 1, 63, 126}) {
        const std::string wave = digital_wave("prbs_phase.dat", prbs_stream(phase, 4 * 70), {}, 4);
        const auto outcome = run_tool(prbs_args(wave));
        const std::string where = " at phase " + std::to_string(phase);
        check.expect(outcome.status == 0, "runs" + where + ": " + outcome.err);
        check.near(outcome.figure("bit_errors"), 0, 0, "bit_errors" + where);
        check.near(outcome.figure("bits_compared"), 4 * 69, 0, "bits_compared" + where);
        check.near(outcome.figure("prbs_phase"), phase, 0, "prbs_phase" + where);
    }
}

MEASURE_TEST(prbs_falling_edge_reads_next_word) {
    const std::string wave = digital_wave("prbs_fall.dat", prbs_stream(10, 4 * 70), {}, 4);
    const auto outcome = run_tool(prbs_args(wave, "fall"));
    check.near(outcome.figure("bit_errors"), 0, 0, "bit_errors");
    check.near(outcome.figure("prbs_phase"), 14, 0, "prbs_phase");
}

MEASURE_TEST(prbs_delay_moves_the_sample) {
    const std::string wave = digital_wave("prbs_delay.dat", prbs_stream(10, 4 * 70), {}, 4);
    auto args = prbs_args(wave);
    *(std::find(args.begin(), args.end(), "--delay") + 1) = "1.5e-9";
    const auto outcome = run_tool(args);
    check.near(outcome.figure("bit_errors"), 0, 0, "bit_errors");
    check.near(outcome.figure("prbs_phase"), 14, 0, "prbs_phase after 0.6 of a word");
    check.near(outcome.figure("bits_compared"), 4 * 69, 0, "bits_compared");
}

MEASURE_TEST(prbs_counts_flipped_bits) {
    auto stream = prbs_stream(5, 4 * 70);
    for (size_t k : {3, 77, 150, 151, 200}) stream[k] = !stream[k];
    const auto outcome = run_tool(prbs_args(digital_wave("prbs_flipped.dat", stream, {}, 4)));
    check.near(outcome.figure("bit_errors"), 5, 0, "bit_errors");
    check.near(outcome.figure("prbs_phase"), 5, 0, "prbs_phase");
}

MEASURE_TEST(prbs_counts_inversion) {
    auto stream = prbs_stream(0, 4 * 128);
    stream.flip();
    const auto outcome = run_tool(prbs_args(digital_wave("prbs_inverted.dat", stream, {}, 4)));
    // An inverted m-sequence agrees with every shift of itself in 64 of its 127 bits
    check.expect(outcome.status == 0, "runs");
    check.near(outcome.figure("bits_compared"), 4 * 127, 0, "bits_compared");
    check.near(outcome.figure("bit_errors"), 4 * 63, 0, "bit_errors of four inverted periods");
}

MEASURE_TEST(prbs_column_order) {
    const std::string wave = digital_wave("prbs_order.dat", prbs_stream(0, 4 * 70), {}, 4);
    auto args = prbs_args(wave);
    args.back() = "v(xdut.q1),v(xdut.q0),v(xdut.q2),v(xdut.q3)";
    check.expect(run_tool(args).figure("bit_errors") > 20, "swapped columns give errors");
}

MEASURE_TEST(prbs_skip_words) {
    const std::string wave = digital_wave("prbs_skip.dat", prbs_stream(20, 4 * 70), {}, 4);
    const auto outcome = run_tool(with(prbs_args(wave), {"--skip-words", "3"}));
    check.near(outcome.figure("bits_compared"), 4 * 66, 0, "bits_compared");
    check.near(outcome.figure("prbs_phase"), 32, 0, "prbs_phase");
}

MEASURE_TEST(prbs_edges_agree) {
    const auto data = prbs_stream(40, 4 * 70);
    const std::string wave = digital_wave("prbs_edges.dat", data, data, 4);
    const auto outcome = run_tool(with(prbs_args(wave), {"--edges", edge_columns}));
    const measure::Bits read(data.begin(), data.begin() + 4 * 69);
    check.near(outcome.figure("edge_errors"), 0, 0, "edge_errors");
    check.near(outcome.figure("edges_compared"), runs_of_equal_bits(read), 0, "edges_compared");
}

MEASURE_TEST(prbs_edge_without_transition_counted) {
    const auto data = prbs_stream(0, 4 * 70);
    auto edges = data;
    size_t steady = 0, changing = 0;
    while (data[steady] != data[steady + 1]) ++steady;
    while (data[changing] == data[changing + 1]) ++changing;
    edges[steady] = !edges[steady];
    edges[changing] = !edges[changing];
    const std::string wave = digital_wave("prbs_edge_error.dat", data, edges, 4);
    const auto outcome = run_tool(with(prbs_args(wave), {"--edges", edge_columns}));
    check.near(outcome.figure("edge_errors"), 1, 0, "edge_errors, one steady and one changing bit flipped");
    check.near(outcome.figure("bit_errors"), 0, 0, "bit_errors");
}

MEASURE_TEST(prbs_too_few_bits) {
    const std::string wave = digital_wave("prbs_short.dat", prbs_stream(0, 4 * 30), {}, 4);
    expect_failure(check, run_tool(prbs_args(wave)), "116 bits against the default 127");
    const std::string longer = digital_wave("prbs_long.dat", prbs_stream(0, 4 * 70), {}, 4);
    expect_failure(check, run_tool(with(prbs_args(longer), {"--min-bits", "300"})), "276 bits against 300");
    check.expect(run_tool(with(prbs_args(wave), {"--min-bits", "100"})).status == 0, "116 bits against 100");
}
