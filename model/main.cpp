// NEVA-BIAS pump model runner

#include <memory>

#include "Vneva_model_tb.h"
#include "verilated.h"

int main(int argc, char** argv) {
    const std::unique_ptr<VerilatedContext> context{new VerilatedContext};
    context->commandArgs(argc, argv);
    const std::unique_ptr<Vneva_model_tb> top{new Vneva_model_tb{context.get()}};

    // Step one half clock period a cycle of clk
    while (!context->gotFinish()) {
        top->clk = 0;
        top->eval();
        top->clk = 1;
        top->eval();
    }
    top->final();
    return context->gotError() ? 1 : 0;
}
