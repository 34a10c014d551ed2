// Clocks rtl/qtrim.sv and answers its decisions from the measured trim curves.
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <vector>

#include "Vqtrim.h"
#include "verilated.h"

namespace {

struct Curves {
    std::vector<double> codes;
    std::vector<double> angle[3];  // q, ib, qb after i, in degrees

    double at(int phase, int code) const {
        const std::vector<double>& y = angle[phase];
        if (code <= codes.front()) return y.front();
        for (size_t k = 1; k < codes.size(); ++k) {
            if (code <= codes[k]) {
                double share = (code - codes[k - 1]) / (codes[k] - codes[k - 1]);
                return y[k - 1] + share * (y[k] - y[k - 1]);
            }
        }
        return y.back();
    }
};

struct State {
    int sel, chop, trq, trib, trqb;
    bool operator!=(const State& other) const {
        return sel != other.sel || chop != other.chop || trq != other.trq || trib != other.trib ||
               trqb != other.trqb;
    }
};

// lateness of B: half of (A->B) less (B->C)
double lateness(const Curves& curves, const State& state) {
    double q = curves.at(0, state.trq);
    double ib = curves.at(1, state.trib);
    double qb = curves.at(2, state.trqb);
    double spacing[4] = {q, ib - q, qb - ib, 360.0 - qb};
    int before = state.sel - 1;
    return 0.5 * (spacing[before] - spacing[(before + 1) % 4]);
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 3) {
        std::fprintf(stderr, "usage: %s CURVES MAX_CYCLES\n", argv[0]);
        return 2;
    }

    // detector offsets for sel 1, 2, 3 with chop low, then with chop high, then one line a code
    FILE* file = std::fopen(argv[1], "r");
    if (!file) {
        std::fprintf(stderr, "cannot open %s\n", argv[1]);
        return 2;
    }
    double offset[2][3];
    for (int chop = 0; chop < 2; ++chop) {
        for (int sel = 0; sel < 3; ++sel) {
            if (std::fscanf(file, "%lf", &offset[chop][sel]) != 1) {
                std::fprintf(stderr, "%s: six offsets needed on the first line\n", argv[1]);
                return 2;
            }
        }
    }
    Curves curves;
    double code, q, ib, qb;
    while (std::fscanf(file, "%lf %lf %lf %lf", &code, &q, &ib, &qb) == 4) {
        curves.codes.push_back(code);
        curves.angle[0].push_back(q);
        curves.angle[1].push_back(ib);
        curves.angle[2].push_back(qb);
    }
    bool clean_end = std::feof(file);
    std::fclose(file);
    if (!clean_end || curves.codes.size() < 2 || curves.codes.front() > 0 || curves.codes.back() < 63) {
        std::fprintf(stderr, "%s: the curves must span codes 0 to 63 in lines of four numbers\n", argv[1]);
        return 2;
    }
    long max_cycles = std::atol(argv[2]);

    VerilatedContext context;
    Vqtrim top{&context};
    top.rst_n = 0;
    top.start = 0;
    top.load = 0;
    top.background = 0;
    top.trq_in = top.trib_in = top.trqb_in = 0;
    top.cmp = 0;
    top.clk = 0;
    top.eval();

    // A window spans one logic cycle and its answer reaches cmp two edges after it closes.
    // A window in which sel, chop or a code changed answers wrongly, which the logic must ignore.
    std::vector<int> answers;
    State previous{0, 0, 32, 32, 32};
    long cycle = 0;
    for (; cycle < max_cycles; ++cycle) {
        if (cycle == 2) top.rst_n = 1;
        if (cycle == 4) top.start = 1;
        top.cmp = answers.size() >= 3 ? answers[answers.size() - 3] : 0;
        top.clk = 1;
        top.eval();
        top.clk = 0;
        top.eval();

        State state{top.sel, top.chop, top.trq, top.trib, top.trqb};
        int answer = 0;
        if (state.sel != 0) {
            int late = lateness(curves, state) > offset[state.chop ? 1 : 0][state.sel - 1];
            answer = late ^ state.chop;
            if (state != previous) answer ^= 1;
        }
        answers.push_back(answer);
        previous = state;
        if (top.done || top.fail) break;
    }

    std::printf("trq = %d\ntrib = %d\ntrqb = %d\n", top.trq, top.trib, top.trqb);
    std::printf("done = %d\nfail = %d\ncycles = %ld\n", top.done, top.fail, cycle);
    top.final();
    return 0;
}
