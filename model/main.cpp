// ---------------------------------------------------------------------------
// main.cpp  Fixed-step driver of the model and logic benches
// ---------------------------------------------------------------------------
#include <memory>

#include "Vbench.h"
#include "verilated.h"

int main(int argc, char** argv) {
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    auto bench = std::make_unique<Vbench>(context.get());

    // one model step at each edge of tick
    bench->tick = 0;
    bench->eval();
    while (!context->gotFinish()) {
        bench->tick = !bench->tick;
        bench->eval();
        context->timeInc(1);
    }
    bench->final();
    context->statsPrintSummary();
    return 0;
}
