// ---------------------------------------------------------------------------
// main.cpp  Fixed-step driver of the model and logic benches
// ---------------------------------------------------------------------------
#include <memory>

#include "Vbench.h"
#include "verilated.h"

// Root evaluation as Verilator 5 generates it with --prefix Vbench.
class Vbench___024root;
void Vbench___024root___eval(Vbench___024root* vlSelf);

int main(int argc, char** argv) {
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    auto bench = std::make_unique<Vbench>(context.get());

    // initial blocks and settling
    bench->tick = 0;
    bench->eval();

    // One model step at each edge of tick. The model's own eval also clears
    // class objects and flushes messages from other threads, each under a
    // mutex, which took a tenth of the step; the model has neither, so the
    // steps call the root evaluation alone.
    while (!context->gotFinish()) {
        bench->tick = !bench->tick;
        Vbench___024root___eval(bench->rootp);
        context->timeInc(1);
    }
    bench->final();
    context->statsPrintSummary();
    return 0;
}
