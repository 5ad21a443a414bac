* thread-pi load poles of {net} as buffered rc stages, output {edge}
{stamp}
{source}

{stages}
.control
set num_threads=1
tran {step} {stop} 0 {step}
{measures}
quit
.endc
.end
